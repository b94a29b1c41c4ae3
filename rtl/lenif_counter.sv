`timescale 1ns / 1ps

module lenif_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pulse,
    input  logic [15:0] window,
    output logic [15:0] count,
    output logic        rise,
    output logic        valid
);

    logic        toggle;
    logic [1:0]  reset_sync;
    logic        reset_n;
    logic [2:0]  toggle_sync;
    logic        packet;
    logic [15:0] phase;
    logic [15:0] next_phase;
    logic [15:0] tally;
    logic [15:0] total;
    logic        last;

    // packet toggle
    always_ff @(posedge pulse or negedge rst_n)
        if (!rst_n)
            toggle <= 1'b0;
        else
            toggle <= ~toggle;

    // rst_n is asserted at once and released two clk edges later, so its release
    // never lands in the recovery window of the counting registers
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // toggle synchroniser and edge detect
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            toggle_sync <= 3'b000;
        else
            toggle_sync <= {toggle_sync[1:0], toggle};

    assign packet = toggle_sync[2] ^ toggle_sync[1];

    // windows
    assign next_phase = phase + 16'd1;
    assign last = next_phase >= window;
    assign total = tally + {15'd0, packet};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase <= 16'd0;
            tally <= 16'd0;
            count <= 16'd0;
            rise <= 1'b0;
            valid <= 1'b0;
        end else begin
            valid <= last;
            if (last) begin
                phase <= 16'd0;
                tally <= 16'd0;
                count <= total;
                rise <= total > count;
            end else begin
                phase <= next_phase;
                tally <= total;
            end
        end

endmodule
