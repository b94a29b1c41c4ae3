`timescale 1ps / 1ps

module lenif_counter_tb;

    localparam int MAX_WINDOWS = 16;
    localparam int MAX_REPORTED = 20;

    // a pulse edge is kept this far from every clk edge, so the simulation has no race at the
    // first synchroniser stage. In silicon such a packet could fall in either window.
    localparam longint GUARD = 1000;

    // reference latencies in clk edges: rst_n is released through two stages, and a packet
    // passes two synchroniser stages before the window takes it at the next edge
    localparam int RELEASE_STAGES = 2;
    localparam int SYNC_STAGES = 2;

    localparam longint WIDTH_MIN = 150000;
    localparam longint WIDTH_SPAN = 100000;
    localparam longint LOW_MIN = 100000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pulse = 1'b0;
    logic [15:0] window = 16'd0;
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

    // case settings
    int     case_number = 0;
    longint clock_period = 100000;
    int     window_length = 500;
    real    jitter = 0.0;
    int     windows_planned = 0;
    real    mean_period [MAX_WINDOWS];

    // reference state
    longint edge_number = 0;
    longint clock_start = 0;
    longint active_edge = 0;
    bit     running = 1'b0;
    bit     in_reset = 1'b1;
    int     expected [MAX_WINDOWS];
    int     decided = -1;
    logic [15:0] shown_count;
    logic        shown_rise;

    // results
    longint checks = 0;
    longint failures = 0;
    int     windows_checked = 0;
    int     rising_windows = 0;
    int     falling_windows = 0;
    int     equal_windows = 0;
    int     case_failures = 0;

    // fixed-seed generator
    bit [31:0] state = 32'h1e2f_3a4b;

    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state / 4294967296.0;
    endfunction

    task automatic fail(input string message);
        failures++;
        case_failures++;
        if (failures <= MAX_REPORTED)
            $display("FAIL case %0d: %s at %0d ps", case_number, message, $time);
    endtask

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition)
            fail(message);
    endtask

    // clock
    always begin
        wait (running);
        clk = 1'b1;
        edge_number++;
        #(clock_period / 2);
        clk = 1'b0;
        #(clock_period - clock_period / 2);
    end

    function automatic longint edge_time(input longint number);
        return clock_start + (number - 1) * clock_period;
    endfunction

    function automatic longint clear_of_edges(input longint moment);
        longint phase;
        phase = (moment - clock_start) % clock_period;
        if (phase < GUARD || phase > clock_period - GUARD)
            return moment + 2 * GUARD;
        return moment;
    endfunction

    // reference: each packet goes to the window of the edge at which the tally takes it
    task automatic packet_seen();
        longint first;
        longint taken;
        longint slot;
        if (in_reset)
            return;
        first = edge_number + 1;
        if (first < active_edge)
            first = active_edge;
        taken = first + SYNC_STAGES;
        slot = (taken - active_edge) / window_length;
        if (slot < MAX_WINDOWS)
            expected[slot]++;
    endtask

    // output checks, half a period after each rising edge
    always @(negedge clk) begin
        longint since;
        int     slot;
        bit     due;
        if (running) begin
            since = edge_number - active_edge + 1;
            due = !in_reset && edge_number >= active_edge && since % window_length == 0;
            check(valid === due, $sformatf("valid is %b where %b is due", valid, due));
            if (due) begin
                slot = since / window_length - 1;
                if (slot < windows_planned) begin
                    decided = slot;
                    windows_checked++;
                    shown_count = count;
                    shown_rise = rise;
                    check(count === 16'(expected[slot]),
                          $sformatf("window %0d counted %0d, reference %0d", slot, count, expected[slot]));
                    if (slot > 0) begin
                        check(rise === (expected[slot] > expected[slot - 1]),
                              $sformatf("window %0d rise is %b after %0d then %0d",
                                        slot, rise, expected[slot - 1], expected[slot]));
                        if (expected[slot] > expected[slot - 1])
                            rising_windows++;
                        else if (expected[slot] < expected[slot - 1])
                            falling_windows++;
                        else
                            equal_windows++;
                    end
                end
            end else if (decided >= 0) begin
                check(count === shown_count && rise === shown_rise,
                      $sformatf("count and rise moved to %0d and %b between decisions, from %0d and %b",
                                count, rise, shown_count, shown_rise));
            end
        end
    end

    task automatic begin_case(input longint period, input int length, input real spread);
        case_number++;
        clock_period = period;
        window_length = length;
        jitter = spread;
        windows_planned = 0;
    endtask

    task automatic add_window(input real period);
        if (windows_planned >= MAX_WINDOWS) begin
            fail("more windows than the bench holds");
            return;
        end
        mean_period[windows_planned] = period;
        windows_planned++;
    endtask

    task automatic run_case();
        longint rise_time;
        longint interval;
        longint width;
        longint start;
        longint span;
        longint level;
        longint last_edge;

        case_failures = 0;
        decided = -1;
        for (int slot = 0; slot < MAX_WINDOWS; slot++)
            expected[slot] = 0;

        // reset with clk running, window set on the pins meanwhile
        edge_number = 0;
        in_reset = 1'b1;
        #1000;
        rst_n = 1'b0;
        window = window_length[15:0];
        #1000;
        clock_start = $time;
        running = 1'b1;
        #(3 * clock_period + clock_period / 2);
        rst_n = 1'b1;
        in_reset = 1'b0;
        active_edge = edge_number + RELEASE_STAGES + 1;
        start = edge_time(active_edge);
        span = longint'(window_length) * clock_period;

        // pulses from a random phase, each window at its own mean period
        rise_time = clear_of_edges(start + longint'(uniform() * mean_period[0]));
        forever begin
            level = (rise_time - start) / span;
            if (level >= windows_planned)
                break;
            #(rise_time - $time);
            pulse = 1'b1;
            packet_seen();

            interval = longint'(mean_period[level] * (1.0 + jitter * (2.0 * uniform() - 1.0)));
            if (interval < clock_period + 2 * GUARD + 1)
                fail($sformatf("a pulse interval of %0d ps leaves a toggle level shorter than a clk period", interval));
            width = WIDTH_MIN + longint'(uniform() * WIDTH_SPAN);
            if (width > interval - LOW_MIN)
                width = interval - LOW_MIN;
            #(width);
            pulse = 1'b0;
            rise_time = clear_of_edges(rise_time + interval);
        end

        // the last decision, then two quiet periods
        last_edge = active_edge + longint'(windows_planned) * window_length - 1;
        wait (edge_number == last_edge + 2);
        @(negedge clk);
        running = 1'b0;
        #(2 * clock_period);
        if (decided != windows_planned - 1)
            fail($sformatf("%0d of %0d windows decided", decided + 1, windows_planned));
        $display("case %0d: clock %0d ps, window %0d, windows %0d, failures %0d",
                 case_number, clock_period, window_length, windows_planned, case_failures);
    endtask

    // benches/logic.py writes the cases into the run folder
    initial begin
        `include "stimulus.svh"
        $display("lenif_counter_tb: checks = %0d, failures = %0d, windows = %0d, rising = %0d, falling = %0d, equal = %0d",
                 checks, failures, windows_checked, rising_windows, falling_windows, equal_windows);
        $finish(0);
    end

endmodule
