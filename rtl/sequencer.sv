// siskin-cds frame sequencer.
// A 4-bit counter steps through the 16-cycle frame of reset, reset-level window, transfer and
// signal-level window. PHIR, PHIS and XFER are registered on the rising edge and RST and HOLD on
// the falling edge, so each sits half a cycle from the windows, and CLR is the AND of a
// rising-edge and a falling-edge register, which never change together. After EN rises, a
// wake-up count of 128 cycles keeps the preamp in reset and the integrator cleared while the
// bias settles, and HOLD first rises in the second frame, the first to carry a real result.

`timescale 1ns/1ps

module sequencer #(
    parameter int WAKE_CYCLES = 128
) (
    input  logic clk,
    input  logic en,
    output logic rst,
    output logic hold,
    output logic clr,
    output logic phir,
    output logic phis,
    output logic xfer
);

    logic [1:0] en_sync;
    logic       running;
    logic [3:0] count;
    logic [3:0] next_count;
    logic       clr_rise;
    logic       clr_fall;
    logic       waiting;
    logic [7:0] wake;
    logic       primed;

    // EN clears at once and releases on the second rising edge
    always_ff @(posedge clk or negedge en) begin
        if (!en) en_sync <= 2'b00;
        else     en_sync <= {en_sync[0], 1'b1};
    end

    assign running    = en_sync[1];
    assign next_count = count + 4'd1;

    // Wake-up count, then the frame counter from 15, so that the last wake-up edge opens cycle 0
    always_ff @(posedge clk or negedge running) begin
        if (!running) wake <= 8'(WAKE_CYCLES);
        else if (waiting) wake <= wake - 8'd1;
    end

    assign waiting = wake != 8'd0;

    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            count  <= 4'd15;
            primed <= 1'b0;
        end else if (wake <= 8'd1) begin
            count  <= next_count;
            primed <= primed || (count == 4'd15 && !waiting);
        end
    end

    // Rising-edge controls
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            phir     <= 1'b0;
            phis     <= 1'b0;
            xfer     <= 1'b0;
            clr_rise <= 1'b0;
        end else begin
            phir     <= next_count[3:2] == 2'd1;
            phis     <= next_count[3:2] == 2'd3;
            xfer     <= next_count == 4'd8;
            clr_rise <= next_count == 4'd3;
        end
    end

    // Falling-edge controls
    always_ff @(negedge clk or negedge running) begin
        if (!running) begin
            rst      <= 1'b1;
            hold     <= 1'b0;
            clr_fall <= 1'b0;
        end else begin
            rst      <= waiting || count <= 4'd2;
            hold     <= primed && count <= 4'd1;
            clr_fall <= count == 4'd3;
        end
    end

    assign clr = (clr_rise & ~clr_fall) | waiting;

endmodule
