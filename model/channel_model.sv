// siskin-cds channel as a timed real-number model around the sequencer RTL.
// The packet is taken at XFER, and the integrator ramps the output difference during PHIR on
// the reset level and during PHIS on the signal level, so the result stands from the end of
// PHIS until CLR. The outputs follow the ramp in steps of STEP ns and land exactly on each
// window's end.

`timescale 1ns/1ps

module channel_model #(
    parameter real GAIN        = 16.15e-6,
    parameter real BOW2        = -0.00085,
    parameter real BOW3        = -0.0001,
    parameter real OFFSET      = -0.37e-3,
    parameter real VCM         = 0.9,
    parameter real PRE_GAIN    = 3.15e-6,
    parameter real NOISE_E     = 97.6,
    parameter int  SEED        = 1,
    parameter real WINDOW      = 100.0,
    parameter real STEP        = 1.0,
    parameter int  WAKE_CYCLES = 128
) (
    input  real  packet_e,
    input  real  vref,
    input  real  vrst,
    input  logic en,
    input  logic clk,
    output real  outp,
    output real  outn,
    output logic hold,
    output logic xfer
);

    localparam real FULL_SCALE = 50000.0;

    real    gain, bow2, bow3, offset, vcm, pre_gain, noise_e;
    integer seed;

    logic rst, clr, phir, phis;
    real  charge = 0.0;
    real  diff   = 0.0;
    real  rate, ramp_from, ramp_start;

    sequencer #(.WAKE_CYCLES(WAKE_CYCLES)) control (
        .clk(clk), .en(en), .rst(rst), .hold(hold), .clr(clr), .phir(phir), .phis(phis), .xfer(xfer)
    );

    // Plusargs override the parameters
    initial begin
        gain     = GAIN;
        bow2     = BOW2;
        bow3     = BOW3;
        offset   = OFFSET;
        vcm      = VCM;
        pre_gain = PRE_GAIN;
        noise_e  = NOISE_E;
        seed     = SEED;
        void'($value$plusargs("gain=%g", gain));
        void'($value$plusargs("bow2=%g", bow2));
        void'($value$plusargs("bow3=%g", bow3));
        void'($value$plusargs("offset=%g", offset));
        void'($value$plusargs("vcm=%g", vcm));
        void'($value$plusargs("pre_gain=%g", pre_gain));
        void'($value$plusargs("noise_e=%g", noise_e));
        void'($value$plusargs("seed=%d", seed));
    end

    // Held difference for a packet, without offset
    function automatic real transfer(real electrons);
        real x;
        x = electrons / FULL_SCALE;
        return gain * electrons * (1.0 + bow2 * x + bow3 * x * x);
    endfunction

    // Reset level at the integrator, in held volts
    function automatic real reset_level();
        return gain / pre_gain * (vrst - vref);
    endfunction

    // Charge transfer
    always @(posedge xfer)
        charge = packet_e + noise_e * $dist_normal(seed, 0, 1000000) / 1.0e6;

    // Dual-slope ramps
    always begin
        @(posedge phir or posedge phis);
        ramp_from  = diff;
        ramp_start = $realtime;
        if (phir) rate = -reset_level() / WINDOW;
        else      rate = (reset_level() + offset + transfer(charge)) / WINDOW;
        while (phir || phis) begin
            fork
                #(STEP);
                @(negedge phir or negedge phis);
            join_any
            disable fork;
            diff = ramp_from + rate * ($realtime - ramp_start);
        end
    end

    // Clear, also held while EN is low
    always @(posedge clr) diff = 0.0;

    always @* begin
        outp = vcm + diff / 2.0;
        outn = vcm - diff / 2.0;
    end

endmodule
