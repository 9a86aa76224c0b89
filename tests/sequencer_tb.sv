// Sequencer testbench: frame timing, guard intervals and unknown outputs after reset
`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD = 25.0;
    localparam real HALF   = PERIOD / 2.0;
    localparam int  FRAMES = 4;

    int   wake;
    logic clk = 1'b0;
    logic en  = 1'b0;
    logic rst, hold, clr, phir, phis, xfer;

    int checks   = 0;
    int failures = 0;
    int unknown  = 0;
    bit reset_seen = 0;

    sequencer dut (.clk(clk), .en(en), .rst(rst), .hold(hold), .clr(clr), .phir(phir), .phis(phis), .xfer(xfer));

    always #(HALF) clk = ~clk;

    // Edge log, one row per control
    localparam int RST = 0, HOLD = 1, CLR = 2, PHIR = 3, PHIS = 4, XFER = 5;
    localparam int EDGES = 64;
    real rise_time [6][EDGES];
    real fall_time [6][EDGES];
    int  rises [6] = '{0, 0, 0, 0, 0, 0};
    int  falls [6] = '{0, 0, 0, 0, 0, 0};

    function automatic string name_of(int index);
        case (index)
            RST:     return "rst";
            HOLD:    return "hold";
            CLR:     return "clr";
            PHIR:    return "phir";
            PHIS:    return "phis";
            default: return "xfer";
        endcase
    endfunction

    logic [5:0] last = 6'bxxxxxx;

    // Only edges between known levels count
    task automatic log_edge(int index, logic value);
        logic previous;
        previous = last[index];
        last[index] = value;
        if (value === 1'b1 && previous === 1'b0 && rises[index] < EDGES) begin
            rise_time[index][rises[index]] = $realtime;
            rises[index] = rises[index] + 1;
        end else if (value === 1'b0 && previous === 1'b1 && falls[index] < EDGES) begin
            fall_time[index][falls[index]] = $realtime;
            falls[index] = falls[index] + 1;
        end
    endtask

    always @(rst)  log_edge(RST, rst);
    always @(hold) log_edge(HOLD, hold);
    always @(clr)  log_edge(CLR, clr);
    always @(phir) log_edge(PHIR, phir);
    always @(phis) log_edge(PHIS, phis);
    always @(xfer) log_edge(XFER, xfer);

    // Unknown outputs, sampled every nanosecond once EN has been low
    initial begin
        #1;
        forever begin
            if (reset_seen && (^{rst, hold, clr, phir, phis, xfer}) === 1'bx) begin
                unknown++;
                if (unknown <= 5) $display("unknown output at %0.1f ns: %b", $realtime, {rst, hold, clr, phir, phis, xfer});
            end
            #1;
        end
    end

    task automatic expect_near(string what, real got, real want);
        checks++;
        if (got < want - 0.01 || got > want + 0.01) begin
            failures++;
            $display("FAIL %s: %0.2f ns, expected %0.2f ns", what, got, want);
        end
    endtask

    task automatic expect_at_least(string what, real got, real least);
        checks++;
        if (got < least - 0.01) begin
            failures++;
            $display("FAIL %s: %0.2f ns, at least %0.2f ns expected", what, got, least);
        end
    endtask

    // Each control's edges, in cycles from the frame start
    task automatic check_control(int index, int frame, real frame_start, real rise_cycle, real fall_cycle);
        string what;
        what = $sformatf("%s frame %0d", name_of(index), frame);
        checks++;
        if (rises[index] <= frame || falls[index] <= frame) begin
            failures++;
            $display("FAIL %s: edge missing", what);
            return;
        end
        expect_near({what, " rise"}, rise_time[index][frame] - frame_start, rise_cycle * PERIOD);
        expect_near({what, " fall"}, fall_time[index][frame] - frame_start, fall_cycle * PERIOD);
    endtask

    initial begin
        real start, first_start, en_rise, holds_before;

        wake = dut.WAKE_CYCLES;

        // Power-up with EN low, released off the clock grid
        #(3 * PERIOD + 3.0);
        reset_seen = 1;
        #(2 * PERIOD);
        checks++;
        if ({rst, hold, clr, phir, phis, xfer} !== 6'b101000) begin
            failures++;
            $display("FAIL outputs in reset: %b, expected RST and CLR high", {rst, hold, clr, phir, phis, xfer});
        end
        en = 1'b1;
        en_rise = $realtime;
        #((wake + FRAMES * 16 + 3) * PERIOD);

        // PHIR opens four cycles into the first frame. RST and CLR are already high when the
        // first frame starts: RST's first fall belongs to frame 0 and its first rise to frame 1,
        // and CLR's waiting level ends as frame 0 begins. HOLD first rises in frame 1.
        first_start = rise_time[PHIR][0] - 4 * PERIOD;
        expect_at_least("wake-up before frame 0", first_start - en_rise, wake * PERIOD);
        checks++;
        if (first_start - en_rise > (wake + 2) * PERIOD) begin
            failures++;
            $display("FAIL wake-up: frame 0 starts %0.2f ns after EN, at most %0.2f ns expected", first_start - en_rise, (wake + 2) * PERIOD);
        end
        expect_near("rst waiting fall", fall_time[RST][0] - first_start, 3.5 * PERIOD);
        expect_near("clr waiting fall", fall_time[CLR][0] - first_start, 0.0);
        for (int frame = 0; frame < FRAMES; frame++) begin
            start = first_start + frame * 16 * PERIOD;
            if (frame > 0) begin
                expect_near($sformatf("rst frame %0d rise", frame), rise_time[RST][frame - 1] - start, 0.5 * PERIOD);
                expect_near($sformatf("rst frame %0d fall", frame), fall_time[RST][frame] - start, 3.5 * PERIOD);
            end
            if (frame > 0) check_control(HOLD, frame - 1, start, 0.5, 2.5);
            expect_near($sformatf("clr frame %0d rise", frame), rise_time[CLR][frame] - start, 3.0 * PERIOD);
            expect_near($sformatf("clr frame %0d fall", frame), fall_time[CLR][frame + 1] - start, 3.5 * PERIOD);
            check_control(PHIR, frame, start, 4.0, 8.0);
            check_control(XFER, frame, start, 8.0, 9.0);
            check_control(PHIS, frame, start, 12.0, 16.0);

            // Guards between controls that act on the same node
            expect_at_least($sformatf("CLR fall to PHIR rise, frame %0d", frame), rise_time[PHIR][frame] - fall_time[CLR][frame + 1], HALF);
            expect_at_least($sformatf("RST fall to PHIR rise, frame %0d", frame), rise_time[PHIR][frame] - fall_time[RST][frame], HALF);
            if (frame > 0) begin
                expect_at_least($sformatf("HOLD fall to CLR rise, frame %0d", frame), rise_time[CLR][frame] - fall_time[HOLD][frame - 1], HALF);
                expect_at_least($sformatf("PHIS fall to HOLD rise, frame %0d", frame), rise_time[HOLD][frame - 1] - fall_time[PHIS][frame - 1], HALF);
            end
        end

        // EN low in mid-frame returns every output to its reset level at once
        #(7 * PERIOD + 4.0);
        en = 1'b0;
        #1;
        checks++;
        if ({rst, hold, clr, phir, phis, xfer} !== 6'b101000) begin
            failures++;
            $display("FAIL outputs after EN fell: %b, expected RST and CLR high", {rst, hold, clr, phir, phis, xfer});
        end
        #(4 * PERIOD);

        // EN back high with the clock running: HOLD stays low through the wake-up and frame 0
        holds_before = rises[HOLD];
        en = 1'b1;
        #((wake + 16) * PERIOD);
        checks++;
        if (rises[HOLD] != holds_before) begin
            failures++;
            $display("FAIL HOLD rose %0d times within the wake-up and the first frame", rises[HOLD] - holds_before);
        end
        #(4 * PERIOD);
        checks++;
        if (rises[HOLD] != holds_before + 1) begin
            failures++;
            $display("FAIL HOLD rose %0d times in the second frame after EN, once expected", rises[HOLD] - holds_before);
        end

        checks++;
        if (unknown != 0) failures++;
        $display("unknown_outputs = %0d", unknown);
        $display("sequencer: %0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule
