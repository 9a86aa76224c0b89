// Frames through the channel model: packet k of +steps=N carries k/(N-1) of 50 ke-, and each
// held result is printed as held_<electrons> = <volts> just before HOLD falls.

`timescale 1ns/1ps

module frames_tb;

    localparam real PERIOD     = 25.0;
    localparam real FULL_SCALE = 50000.0;

    real  packet_e = 0.0;
    real  vref     = 0.45;
    real  vrst     = 0.45;
    logic en       = 1'b0;
    logic clk      = 1'b0;
    real  outp, outn;
    logic hold, xfer;

    int  steps = 3;
    int  taken = 0;
    int  shown = 0;
    real sent [$];

    channel_model dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    function automatic real packet(int index);
        return FULL_SCALE * index / (steps - 1);
    endfunction

    initial begin
        void'($value$plusargs("steps=%d", steps));
        if (steps < 2) $fatal(1, "steps must be at least 2");
        packet_e = packet(0);
        #(2.0 * PERIOD) en = 1'b1;
    end

    // Next packet once the model has taken this one. Each edge waits for its pulse to rise
    // first, because the controls go from unknown to low when EN releases the sequencer.
    always begin
        @(posedge xfer);
        @(negedge xfer);
        sent.push_back(packet_e);
        taken = taken + 1;
        if (taken < steps) packet_e = packet(taken);
    end

    always begin
        @(posedge hold);
        @(negedge hold);
        if (sent.size() == 0) $fatal(1, "HOLD fell before any charge transfer");
        $display("held_%0d = %.9e", $rtoi(sent.pop_front() + 0.5), outp - outn);
        shown = shown + 1;
        if (shown == steps) $finish;
    end

    // Wake-up plus one frame per packet and two to spare
    initial begin
        #((128 + 16 * (steps + 3)) * PERIOD);
        $fatal(1, "only %0d of %0d held results after the last frame", shown, steps);
    end

endmodule
