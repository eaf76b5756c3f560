// Self-checking testbench of the wake-up sequencer, for Icarus Verilog with -g2012.
//
// We drive PD with a fixed-seed mix of phase-swept falls, pulses shorter than a clock period and
// random pulses, and compare every output with a model that counts rising edges since PD fell,
// 1 ns before every clock edge. No PD edge comes within 1 ns of a clock edge, so nothing races.
// The figures are printed only after the last pulse, so a run that stops early prints none.

`timescale 1ps / 1ps

module seq_tb;

    localparam longint HALF       = 500_000;   // half the clock period (1 us)
    localparam longint PERIOD     = 2 * HALF;
    localparam longint GAP        = 1_000;     // PD edges keep this far from clock edges
    localparam int     CLAMP_EDGE = 3;         // rising edges after PD falls
    localparam int     HOLD_EDGE  = 4;
    localparam int     READY_EDGE = 5;
    localparam longint WAKE       = 6_500_000; // PD low this long reaches READY with room to spare
    localparam int     N_SHORT    = 40;
    localparam int     N_RANDOM   = 300;
    localparam int     MAX_SHOWN  = 10;

    logic PD;
    logic CLK;
    wire  EN, EN_N, CLAMP, CLAMP_N, HOLD, HOLD_N, READY;

    seq dut (
        .PD(PD), .CLK(CLK),
        .EN(EN), .EN_N(EN_N), .CLAMP(CLAMP), .CLAMP_N(CLAMP_N),
        .HOLD(HOLD), .HOLD_N(HOLD_N), .READY(READY)
    );

    wire [6:0] outs = {EN, EN_N, CLAMP, CLAMP_N, HOLD, HOLD_N, READY};

    int unsigned seed = 32'd20240517;

    int     failures       = 0;
    int     reset_unknowns = 0;
    int     pulses         = 0;   // PD rises
    int     wakeups        = 0;   // PD falls
    int     long_wakeups   = 0;   // wake-ups that lasted READY_EDGE rising edges or more
    int     ready_rises    = 0;   // READY rises, in any wake-up
    int     compares       = 0;   // samples compared with the model

    bit     pd_seen    = 0;       // PD has been high at least once
    bit     ready_seen = 0;       // READY has risen since PD last fell
    int     edges_low  = 0;       // rising edges since PD last fell; 0 while PD is high
    longint t_rise     = -1;      // time of the last rising clock edge
    longint t_pd       = -1;      // time of the last PD edge
    longint t_fall     = -1;      // time of the last PD fall

    // reference model

    function automatic logic [6:0] model();
        logic en, clamp, hold, ready;
        en    = !PD;
        clamp = PD || edges_low < CLAMP_EDGE;
        hold  = PD || edges_low < HOLD_EDGE;
        ready = !PD && edges_low >= READY_EDGE;
        return {en, !en, clamp, !clamp, hold, !hold, ready};
    endfunction

    // rising clock edges at or before t (they come at HALF, HALF + PERIOD, ...)
    function automatic longint rises_upto(longint t);
        return (t < HALF) ? 0 : (t - HALF) / PERIOD + 1;
    endfunction

    function automatic longint next_rise(longint t);
        return HALF + rises_upto(t) * PERIOD;
    endfunction

    // reporting

    task automatic fail(string what);
        failures++;
        if (failures <= MAX_SHOWN)
            $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, what);
        if (failures == MAX_SHOWN)
            $display("(further failures are counted, not printed)");
    endtask

    task automatic sample(string where);
        logic [6:0] got, want;
        if (!pd_seen) return;
        got  = outs;
        want = model();
        compares++;
        if ($isunknown(got)) reset_unknowns++;
        if (got !== want)
            fail($sformatf("%s, PD %b, %0d rising edges since PD fell: EN EN_N CLAMP CLAMP_N HOLD HOLD_N READY are %b, model %b",
                           where, PD, edges_low, got, want));
    endtask

    // READY must have risen in a wake-up of READY_EDGE rising edges or more
    task automatic end_wakeup();
        longint n;
        if (!pd_seen || PD !== 1'b0) return;
        n = rises_upto($time) - rises_upto(t_fall);
        if (n >= READY_EDGE) begin
            long_wakeups++;
            if (!ready_seen)
                fail($sformatf("READY did not rise in a wake-up of %0d rising edges (PD fell at %0.3f ns)",
                               n, t_fall / 1000.0));
        end
    endtask

    // clock and sampling

    initial begin
        CLK = 1'b0;
        forever begin
            #(HALF - GAP);
            sample(CLK ? "1 ns before a falling edge" : "1 ns before a rising edge");
            #(GAP);
            CLK = !CLK;
            if (CLK) begin
                t_rise = $time;
                if (PD === 1'b0) edges_low++;
            end
        end
    end

    always @(posedge PD) begin
        #(GAP);
        sample("1 ns after PD rose");
    end

    // timing checks

    always @(posedge READY) begin
        if (pd_seen && READY === 1'b1) begin
            ready_rises++;
            if (PD !== 1'b0)
                fail("READY rose while PD was high");
            else begin
                if (ready_seen)
                    fail("READY rose a second time in one wake-up");
                if ($time != t_rise)
                    fail("READY rose away from a rising clock edge");
                else if (rises_upto($time) - rises_upto(t_fall) != READY_EDGE)
                    fail($sformatf("READY rose at rising edge %0d after PD fell at %0.3f ns, model edge %0d",
                                   rises_upto($time) - rises_upto(t_fall), t_fall / 1000.0, READY_EDGE));
            end
            ready_seen = 1;
        end
    end

    always @(outs) begin
        if (pd_seen && $time != t_rise && $time != t_pd)
            fail($sformatf("outputs moved to %b away from a rising clock edge or a PD edge", outs));
    end

    // stimulus

    function automatic longint urange(longint lo, longint hi);
        return lo + longint'($urandom(seed)) % (hi - lo + 1);
    endfunction

    // the first time at or after t that keeps GAP from clock edges and off the sampling instants
    function automatic longint legal(longint t);
        longint d;
        d = t % HALF;
        if (d < GAP) return t + (GAP - d);
        if (HALF - d <= GAP) return t + (HALF - d) + GAP;
        return t;
    endfunction

    task automatic set_pd(logic v, longint t);
        if (t <= $time || legal(t) != t)
            $fatal(1, "stimulus: PD edge at %0d ps is not a legal future time", t);
        #(t - $time);
        if (v) begin
            end_wakeup();
            pulses++;
            edges_low = 0;
            pd_seen   = 1;
        end else begin
            wakeups++;
            ready_seen = 0;
            t_fall     = t;
        end
        t_pd = t;
        PD   = v;
    endtask

    task automatic rise_after(longint dt);
        set_pd(1'b1, legal($time + dt));
    endtask

    task automatic fall_after(longint dt);
        set_pd(1'b0, legal($time + dt));
    endtask

    // PD-fall offsets from a rising edge, in ps
    longint sweep[$] = '{-20_000, -10_000, -5_000, -2_000, -1_500,
                         1_000, 2_000, 5_000, 10_000, 20_000,
                         HALF - 2_000, HALF + 2_000};

    // PD-high widths for the short pulses that are not drawn at random, in ps
    longint widths[$] = '{2_000, 3_000, 5_000, 10_000, 20_000, 50_000, 100_000, 250_000,
                          480_000, 497_000, 503_000, 520_000, 750_000, 900_000, 980_000, 990_000};

    initial begin
        longint off, r, w, hi, lo;
        int     k;

        PD = 1'b0;
        for (k = 0; k < 28; k++)
            sweep.push_back((2 * k + 1) * PERIOD / 56);

        // 1. PD falling at every phase of the clock
        for (k = 0; k < sweep.size(); k++) begin
            rise_after(k == 0 ? 1_200_000 : WAKE + urange(0, 1_000_000));
            r   = next_rise($time + 1_500_000 + urange(0, 1_000_000));
            off = sweep[k];
            set_pd(1'b0, r + off);
        end

        // 2. pulses shorter than a clock period, from READY, at swept phases
        for (k = 0; k < N_SHORT; k++) begin
            r = next_rise($time + WAKE + urange(0, 1_000_000));
            set_pd(1'b1, legal(r - 20_000 + k * (PERIOD / N_SHORT) + urange(0, 3_000)));
            w = (k < widths.size()) ? widths[k] : urange(2_000, 997_000);
            fall_after(w);
        end

        // 3. random pulses
        for (k = 0; k < N_RANDOM; k++) begin
            case (urange(0, 19))
                0, 1, 2, 3, 4, 5, 6, 7, 8:   hi = urange(2_000, 997_000);
                9, 10, 11, 12, 13, 14, 15:   hi = urange(1_000_000, 4_000_000);
                default:                     hi = urange(4_000_000, 10_000_000);
            endcase
            case (urange(0, 19))
                0, 1, 2, 3, 4, 5, 6:         lo = urange(2_000, 997_000);
                7, 8, 9, 10, 11, 12:         lo = urange(1_000_000, 5_500_000);
                default:                     lo = urange(5_500_000, 8_000_000);
            endcase
            rise_after(k == 0 ? WAKE : lo);
            fall_after(hi);
        end

        // the last wake-up reaches READY
        #(WAKE);
        end_wakeup();

        if (compares < 1000 || long_wakeups < sweep.size() + N_SHORT)
            fail($sformatf("the stimulus did less than planned: %0d compares, %0d wake-ups long enough for READY",
                           compares, long_wakeups));

        $display("seq_tb: stimulus complete at %0.3f us", $realtime / 1.0e6);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("pulses = %0d", pulses);
        $display("wakeups = %0d", wakeups);
        $display("long_wakeups = %0d", long_wakeups);
        $display("ready_rises = %0d", ready_rises);
        $display("compares = %0d", compares);
        $finish;
    end

endmodule
