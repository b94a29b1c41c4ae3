`timescale 1ps / 1ps

module lenif_counter_reset_tb;

    localparam longint CLOCK_PERIOD = 100000;
    localparam int     WINDOW = 5;
    localparam int     MAX_REPORTED = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pulse = 1'b0;
    logic [15:0] window = 16'(WINDOW);
    logic [15:0] count;
    logic        rise;
    logic        valid;

    lenif_counter dut (
        .clk(clk),
        .rst_n(rst_n),
        .pulse(pulse),
        .window(window),
        .count(count),
        .rise(rise),
        .valid(valid)
    );

    bit     armed = 1'b0;
    bit     stop = 1'b0;
    longint checks = 0;
    longint failures = 0;
    int     decisions = 0;
    bit [31:0] state = 32'h5a17_c3e9;

    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state / 4294967296.0;
    endfunction

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= MAX_REPORTED)
                $display("FAIL: %s at %0d ps", message, $time);
        end
    endtask

    // Icarus 13 gave $isunknown of this concatenation as 1 with every bit known, so the
    // reduction is used, which is x when any bit is x or z
    function automatic bit known();
        return (^{count, rise, valid}) !== 1'bx;
    endfunction

    always #(CLOCK_PERIOD / 2) clk = !clk;

    // pulses all along, through every reset
    initial begin
        #(37000);
        while (!stop) begin
            pulse = 1'b1;
            #(150000 + longint'(uniform() * 100000));
            pulse = 1'b0;
            #(20000 + longint'(uniform() * 300000));
        end
    end

    // every clk edge once reset has been asserted
    always @(posedge clk or negedge clk) begin
        if (armed) begin
            #1;
            check(known(), $sformatf("count %b, rise %b, valid %b", count, rise, valid));
            if (!rst_n)
                check({count, rise, valid} === 18'd0, "an output is not 0 during reset");
        end
    end

    // between edges too, so that a glitch to an unknown value is seen
    always @(count or rise or valid)
        if (armed && !known()) begin
            failures++;
            if (failures <= MAX_REPORTED)
                $display("FAIL: output went unknown (count %b, rise %b, valid %b) at %0d ps",
                         count, rise, valid, $time);
        end

    always @(posedge valid)
        if (armed && rst_n)
            decisions++;

    task automatic run_for(input int windows);
        int earlier;
        earlier = decisions;
        #(longint'(windows) * WINDOW * CLOCK_PERIOD + 7 * CLOCK_PERIOD);
        check(decisions - earlier >= windows - 1,
              $sformatf("%0d decisions in %0d windows after release", decisions - earlier, windows));
    endtask

    initial begin
        // Icarus sees no falling edge of a reset held low from time 0
        #3000;
        rst_n = 1'b0;
        armed = 1'b1;
        #(20 * CLOCK_PERIOD + 13000);
        rst_n = 1'b1;
        run_for(8);

        // a reset shorter than a clk period, mid-window
        #(2 * CLOCK_PERIOD + 31000);
        rst_n = 1'b0;
        #(CLOCK_PERIOD / 3);
        rst_n = 1'b1;
        run_for(8);

        // released on a clk edge and again on a pulse edge
        rst_n = 1'b0;
        #(5 * CLOCK_PERIOD);
        @(posedge clk);
        rst_n = 1'b1;
        run_for(6);
        rst_n = 1'b0;
        #(5 * CLOCK_PERIOD);
        @(posedge pulse);
        rst_n = 1'b1;
        run_for(6);

        // window changed on the pins while counting
        window = 16'd3;
        run_for(6);

        stop = 1'b1;
        $display("lenif_counter_reset_tb: checks = %0d, failures = %0d, decisions = %0d", checks, failures, decisions);
        $finish(0);
    end

endmodule
