// Self-checking channel testbench: frame edges, guards, wake-up and held output of the model
`timescale 1ns/1ps

module channel_tb;

    localparam real PERIOD     = 25.0;
    localparam real HALF       = PERIOD / 2.0;
    localparam real FRAME      = 16 * PERIOD;
    localparam real EDGE       = 0.4;
    localparam real TOLERANCE  = 0.05;
    localparam real GUARD      = 12.5;
    localparam real FULL_SCALE = 50000.0;
    localparam real VREF       = 0.45;

    // Clock and EN with 0.4 ns edges, whose level crosses mid-swing
    logic clock_source = 1'b0;
    logic enable_source = 1'b0;
    logic clk, en;
    assign #(EDGE / 2) clk = clock_source;
    assign #(EDGE / 2) en  = enable_source;

    always #(HALF) clock_source = ~clock_source;

    real  packet_e = 0.0;
    real  outp, outn;
    logic hold, xfer;

    channel_model dut (
        .packet_e(packet_e), .vref(VREF), .vrst(VREF), .en(en), .clk(clk),
        .outp(outp), .outn(outn), .hold(hold), .xfer(xfer)
    );

    // Controls inside the channel
    logic rst, clr, phir, phis;
    assign rst  = dut.control.rst;
    assign clr  = dut.control.clr;
    assign phir = dut.control.phir;
    assign phis = dut.control.phis;

    int wake;

    int checks   = 0;
    int failures = 0;

    task automatic fail(string message);
        failures++;
        if (failures <= 40) $display("FAIL at %0.2f ns: %s", $realtime, message);
    endtask

    // Edge log
    localparam int RST = 0, HOLD = 1, CLR = 2, PHIR = 3, PHIS = 4, XFER = 5, CONTROLS = 6;
    localparam int EDGES = 256;
    real  edge_time  [CONTROLS][EDGES];
    logic edge_level [CONTROLS][EDGES];
    int   edge_count [CONTROLS] = '{0, 0, 0, 0, 0, 0};

    function automatic string name_of(int control);
        case (control)
            RST:     return "RST";
            HOLD:    return "HOLD";
            CLR:     return "CLR";
            PHIR:    return "PHIR";
            PHIS:    return "PHIS";
            default: return "XFER";
        endcase
    endfunction

    task automatic log_edge(int control, logic level);
        if (level !== 1'b0 && level !== 1'b1) begin
            checks++;
            fail($sformatf("%s unknown", name_of(control)));
        end else if (edge_count[control] < EDGES) begin
            edge_time[control][edge_count[control]]  = $realtime;
            edge_level[control][edge_count[control]] = level;
            edge_count[control]++;
        end else begin
            checks++;
            fail($sformatf("%s edge log full", name_of(control)));
        end
    endtask

    always @(rst)  if ($realtime > 0) log_edge(RST, rst);
    always @(hold) if ($realtime > 0) log_edge(HOLD, hold);
    always @(clr)  if ($realtime > 0) log_edge(CLR, clr);
    always @(phir) if ($realtime > 0) log_edge(PHIR, phir);
    always @(phis) if ($realtime > 0) log_edge(PHIS, phis);
    always @(xfer) if ($realtime > 0) log_edge(XFER, xfer);

    // Frame table: each control's edges, in ns from the frame start
    localparam int FRAME_EDGES = 12;
    int   table_control [FRAME_EDGES] = '{RST, RST, HOLD, HOLD, CLR, CLR, PHIR, PHIR, XFER, XFER, PHIS, PHIS};
    real  table_offset [FRAME_EDGES]  = '{12.5, 87.5, 12.5, 62.5, 75.0, 87.5, 100.0, 200.0, 200.0, 225.0, 300.0, 400.0};
    logic table_level [FRAME_EDGES]   = '{1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0};

    // Expected edges of one control, filled before each check. Icarus crashes on queues local
    // to a task, so these are static.
    localparam int WANTED = 4;
    real  expected_time [WANTED];
    logic expected_level [WANTED];
    int   expected = 0;

    task automatic expect_edge(real offset, logic level);
        expected_time[expected]  = offset;
        expected_level[expected] = level;
        expected++;
    endtask

    // Every edge of one control in (from, to] must be the expected one, and no other
    task automatic check_edges(int control, real from, real to, string where);
        int found;
        found = 0;
        for (int index = 0; index < edge_count[control]; index++) begin
            real at;
            at = edge_time[control][index];
            if (at > from + TOLERANCE / 2 && at <= to + TOLERANCE / 2) begin
                checks++;
                if (found >= expected)
                    fail($sformatf("%s %s: extra edge to %b at %0.2f ns", where, name_of(control),
                                   edge_level[control][index], at - from));
                else if (edge_level[control][index] !== expected_level[found]
                         || at - from < expected_time[found] - TOLERANCE
                         || at - from > expected_time[found] + TOLERANCE)
                    fail($sformatf("%s %s: edge to %b at %0.2f ns, expected to %b at %0.2f ns",
                                   where, name_of(control), edge_level[control][index], at - from,
                                   expected_level[found], expected_time[found]));
                found++;
            end
        end
        for (int missing = found; missing < expected; missing++) begin
            checks++;
            fail($sformatf("%s %s: edge to %b at %0.2f ns missing", where, name_of(control),
                           expected_level[missing], expected_time[missing]));
        end
        expected = 0;
    endtask

    // One frame's edges up to an end time; frame 0 of a session has no HOLD and starts with
    // RST and CLR already high from the wake-up
    task automatic check_frame(real start, bit opening, real span, string where);
        for (int control = 0; control < CONTROLS; control++) begin
            for (int row = 0; row < FRAME_EDGES; row++) begin
                if (table_control[row] != control || table_offset[row] > span) continue;
                if (opening && (control == HOLD || (control == RST && table_level[row]))) continue;
                expect_edge(table_offset[row], table_level[row]);
            end
            check_edges(control, start, start + span, where);
        end
    endtask

    // Guards: controls that act on one node never switch within 12.5 ns of each other.
    // XFER opens on the edge that closes PHIR, by the frame's definition, so that pair has none.
    localparam int PAIRS = 10;
    int guarded [PAIRS][2] = '{
        '{RST, PHIR}, '{RST, PHIS}, '{RST, XFER}, '{CLR, PHIR}, '{CLR, PHIS},
        '{CLR, HOLD}, '{HOLD, PHIR}, '{HOLD, PHIS}, '{PHIR, PHIS}, '{XFER, PHIS}
    };

    task automatic check_guards(real from, real to, string where);
        for (int pair = 0; pair < PAIRS; pair++) begin
            int first, second;
            real closest;
            first   = guarded[pair][0];
            second  = guarded[pair][1];
            closest = 1.0e9;
            for (int a = 0; a < edge_count[first]; a++) begin
                if (edge_time[first][a] <= from || edge_time[first][a] > to) continue;
                for (int b = 0; b < edge_count[second]; b++) begin
                    real gap;
                    if (edge_time[second][b] <= from || edge_time[second][b] > to) continue;
                    gap = edge_time[first][a] - edge_time[second][b];
                    if (gap < 0) gap = -gap;
                    if (gap < closest) closest = gap;
                end
            end
            checks++;
            if (closest < GUARD - TOLERANCE)
                fail($sformatf("%s: %s and %s switch %0.2f ns apart, at least %0.1f ns needed",
                               where, name_of(first), name_of(second), closest, GUARD));
        end
    endtask

    // Held output against the packet through the model's gain
    real gain, offset, noise_e, bow2, bow3;

    function automatic real tolerance_v(real electrons);
        real x, bow;
        x   = electrons / FULL_SCALE;
        bow = electrons * (bow2 * x + bow3 * x * x);
        if (bow < 0) bow = -bow;
        return gain * (5.0 * noise_e + bow) + 1.0e-6;
    endfunction

    task automatic check_held(real electrons, string where);
        real held, want;
        held = outp - outn;
        want = offset + gain * electrons;
        checks++;
        if (hold !== 1'b1)
            fail($sformatf("%s: HOLD is not high when the ADC samples", where));
        checks++;
        if (held < want - tolerance_v(electrons) || held > want + tolerance_v(electrons))
            fail($sformatf("%s: held %0.6f V for %0.0f e-, expected %0.6f V within %0.6f V",
                           where, held, electrons, want, tolerance_v(electrons)));
    endtask

    // Levels while EN is low
    task automatic check_reset_levels(string where);
        checks++;
        if ({rst, hold, clr, phir, phis, xfer} !== 6'b101000)
            fail($sformatf("%s: RST HOLD CLR PHIR PHIS XFER are %b, expected 101000", where,
                           {rst, hold, clr, phir, phis, xfer}));
        checks++;
        if (outp - outn > 1.0e-9 || outp - outn < -1.0e-9)
            fail($sformatf("%s: output difference %0.6f V while cleared", where, outp - outn));
    endtask

    task automatic wait_until(real at);
        if (at > $realtime) #(at - $realtime);
    endtask

    // Packets of the two sessions
    localparam int PACKETS = 14;
    real packets [PACKETS] = '{0.0, 50000.0, 25000.0, 1000.0, 12500.0, 37500.0, 49000.0, 5000.0,
                               30000.0, 0.0, 50000.0, 20000.0, 45000.0, 10000.0};

    // One session: EN rises off the clock grid, frames run with packets, and EN falls at
    // drop_offset into the frame after the last one
    task automatic run_session(int first_packet, int frames, real drop_offset, string name);
        real en_rise, first_start, start, dropped;

        @(negedge clk);
        #(3.1);
        check_reset_levels({name, " session, before EN"});
        enable_source = 1'b1;
        en_rise = $realtime + EDGE / 2;

        // Frame 0 opens on rising edge wake + 2 after EN: two edges through the synchroniser,
        // then the wake-up count. Until then only CLR may move, and only as frame 0 opens.
        repeat (wake + 2) @(posedge clk);
        first_start = $realtime;
        #(1.0);
        for (int control = 0; control < CONTROLS; control++) begin
            if (control == CLR) expect_edge(first_start - en_rise, 1'b0);
            check_edges(control, en_rise, first_start, {name, " wake-up"});
        end

        for (int frame = 0; frame <= frames; frame++) begin
            string where;
            start = first_start + frame * FRAME;
            where = $sformatf("%s session, frame %0d", name, frame);
            wait_until(start + 1.0);
            if (frame < frames) packet_e = packets[first_packet + frame];

            // The ADC samples the previous frame's result just before HOLD falls
            wait_until(start + 62.4);
            if (frame > 0) begin
                check_held(packets[first_packet + frame - 1], where);
                where = $sformatf("%s session, frame %0d", name, frame - 1);
                check_frame(start - FRAME, frame == 1, FRAME, where);
                check_guards(start - FRAME - PERIOD, start, where);
            end
        end

        // EN falls and every control returns to its reset level at once
        wait_until(start + drop_offset);
        enable_source = 1'b0;
        dropped = $realtime + EDGE / 2;
        #(EDGE);
        check_reset_levels({name, " session, EN fell"});
        check_frame(start, 0, drop_offset - 1.0, {name, " session, last frame"});
        check_guards(start - PERIOD, dropped - 1.0, {name, " session, last frame"});
        for (int control = 0; control < CONTROLS; control++) begin
            if (control == RST || control == CLR || control == PHIS)
                expect_edge(dropped - (start + drop_offset - 1.0), control != PHIS);
            check_edges(control, start + drop_offset - 1.0, dropped, {name, " session, EN fall"});
        end

        // Quiet with EN low and the clock running
        #(6 * PERIOD);
        check_reset_levels({name, " session, EN low"});
        for (int control = 0; control < CONTROLS; control++)
            check_edges(control, dropped, $realtime, {name, " session, EN low"});
    endtask

    initial begin
        // Power-up with EN low
        #(4 * PERIOD + 1.0);

        wake    = dut.control.WAKE_CYCLES;
        gain    = dut.gain;
        offset  = dut.offset;
        noise_e = dut.noise_e;
        bow2    = dut.bow2;
        bow3    = dut.bow3;
        $display("model: gain %g V/e-, offset %g V, noise %g e-, bow %g %g, wake-up %0d cycles",
                 gain, offset, noise_e, bow2, bow3, wake);

        // The held OUTP - OUTN rises with charge, and the tolerance stays far below what a
        // factor of 2 or a swapped sign would give
        checks++;
        if (!(gain > 0.0)) fail($sformatf("model gain %g V/e-, positive expected", gain));
        checks++;
        if (tolerance_v(FULL_SCALE) > 0.1 * gain * FULL_SCALE)
            fail($sformatf("held tolerance %g V is over a tenth of full scale", tolerance_v(FULL_SCALE)));

        run_session(0, 8, 350.0, "first");
        run_session(8, 6, 320.0, "second");

        $display("sequencer checks: %0d, failed %0d", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
