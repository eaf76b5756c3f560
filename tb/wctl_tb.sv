// Self-checking testbench of the weight controller, for Icarus Verilog with -g2012.
//
// RUN and RDY_IN come from a model of the sequencer in the bench (RUN at the third rising edge
// after PD falls, READY at the fifth, both low at once when PD rises). Inputs change only in the
// middle of a clock phase, and every output is compared with the reference model 1 ns before
// each clock edge. The figures are printed only after the last episode, so a run that stops early
// prints none. GATE selects the synthesised netlist, whose sleep timer is built for HOLD.

`timescale 1ps / 1ps

`ifndef HOLD
`define HOLD 40
`endif

module wctl_tb;

    localparam longint HALF      = 500_000;
    localparam longint PERIOD    = 2 * HALF;
    localparam longint GAP       = 1_000;      // samples this far ahead of an edge
    localparam longint SETTLE    = 10;         // zero-delay settling before a glitch check
    localparam longint D_WINDOW  = 5_000;      // D may follow a falling edge by this much
    localparam int     HOLD      = `HOLD;
    localparam int     RUN_EDGE  = 3;
    localparam int     RDY_EDGE  = 5;
    localparam int     MAX_SHOWN = 10;
    // with the full hold time of the synthesised netlist only a few sleeps reach it
    localparam int     LONG_RUNS = HOLD > 1000 ? 2 : 30;

    // DUT

    logic        CLK = 1'b0, PD = 1'b0, RST = 1'b0, RUN = 1'b0, RDY_IN = 1'b0, WE = 1'b0;
    logic [3:0]  WADDR = '0;
    logic [6:0]  WDATA = '0;
    wire  [6:0]  RDATA, D, D_N;
    wire         READY;
    wire  [15:0] WS, WS_N;

`ifdef GATE
    wctl dut (
`else
    wctl #(.HOLD_CYCLES(HOLD)) dut (
`endif
        .CLK(CLK), .PD(PD), .RST(RST), .RUN(RUN), .RDY_IN(RDY_IN),
        .WE(WE), .WADDR(WADDR), .WDATA(WDATA), .RDATA(RDATA), .READY(READY),
        .D(D), .D_N(D_N), .WS(WS), .WS_N(WS_N)
    );

`ifdef SDF
    initial $sdf_annotate(`SDF, dut);
`endif

    wire [53:0] outs = {RDATA, READY, D, D_N, WS, WS_N};

    // Reference model
    // mem holds two's complement codes. A write sampled at a rising edge lands at the falling edge
    // that follows, which also takes the DAC code. A strobe counts towards the
    // pass once it has run its low half with RUN high, and only if it started after the latest
    // clear landed.

    logic [6:0]  mem [16];
    logic        m_we;
    logic [3:0]  m_waddr;
    logic [6:0]  m_wdata;
    logic [6:0]  m_rdata, m_code;
    logic [6:0]  m_code_new;        // a write to the word being refreshed may reach D at once
    logic        m_race;
    logic        m_strobe;          // a strobe was started at the last falling edge
    logic [3:0]  m_ra;
    int          m_pass;            // counted strobes since the last clear
    logic        m_valid;
    logic [1:0]  m_pd;
    int          m_sleep;           // rising edges with the synchronised PD high
    longint      m_count_from;      // strobes starting before this time do not count
    longint      m_strobe_start;
    int          edges_low = 0;     // sequencer model: rising edges since PD fell

    function automatic logic [6:0] saturate(logic [6:0] c);
        return (c == 7'b1000000) ? 7'b1000001 : c;
    endfunction

    function automatic logic [6:0] offset(logic [6:0] c);
        return c + 7'd64;
    endfunction

    task automatic model_reset();
        for (int i = 0; i < 16; i++) mem[i] = '0;
        m_we = 0; m_waddr = '0; m_wdata = '0; m_rdata = '0; m_code = '0; m_code_new = '0; m_race = 0;
        m_strobe = 0; m_ra = '0; m_pass = 0; m_valid = 0; m_pd = '0; m_sleep = 0;
        m_count_from = $time;
    endtask

    int expiries = 0, valid_sets = 0, strobes_done = 0, writes = 0, sat_writes = 0;

    task automatic model_rise();
        logic expire;
        if (RST) return;
        expire = m_pd[1] && (m_sleep + 1 == HOLD);
        m_sleep = m_pd[1] ? m_sleep + 1 : 0;
        m_pd = {m_pd[0], PD};
        m_rdata = mem[WADDR];
        if (m_strobe) begin
            strobes_done++;
            if (!RUN) begin
                // cut short by power-down, so its cell may be half written
                m_valid = 0;
                m_pass = 0;
                m_count_from = $time;
            end else if (m_strobe_start >= m_count_from) m_pass++;
            m_ra = m_ra + 1;
        end
        if (m_pass >= 16 && !m_valid) begin
            m_valid = 1;
            valid_sets++;
        end
        if (expire) begin
            expiries++;
            m_valid = 0;
            m_pass = 0;
            m_count_from = $time;
        end
        if (WE) begin
            writes++;
            m_valid = 0;
            m_pass = 0;
            m_count_from = $time + HALF + 1;
        end
        m_we = WE;
        m_waddr = WADDR;
        m_wdata = saturate(WDATA);
        if (WE && WDATA == 7'b1000000) sat_writes++;
    endtask

    task automatic model_fall();
        if (RST) return;
        m_code = mem[m_ra];
        m_race = m_we && m_waddr == m_ra;
        m_code_new = m_wdata;
        m_strobe = RUN;
        m_strobe_start = $time;
        if (m_we) mem[m_waddr] = m_wdata;
    endtask

    function automatic logic [53:0] model();
        logic [6:0]  d;
        logic [15:0] ws;
        d  = offset(m_code);
        ws = (!CLK && m_strobe && RUN) ? 16'(1) << m_ra : '0;
        return {m_rdata, RDY_IN & m_valid, d, ~d, ws, ~ws};
    endfunction

    // reporting

    int failures = 0, reset_unknowns = 0, compares = 0;

    task automatic fail(string what);
        failures++;
        if (failures <= MAX_SHOWN)
            $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, what);
        if (failures == MAX_SHOWN)
            $display("(further failures are counted, not printed)");
    endtask

    bit checking = 0;

    task automatic sample(string where);
        logic [53:0] got, want;
        if (!checking) return;
        got  = outs;
        want = model();
        // The word's latch opens at the falling edge that takes its code, so either code is right
        // for that strobe; it never counts towards a pass.
        if (m_race && got[45:39] === offset(m_code_new))
            want[45:32] = {offset(m_code_new), ~offset(m_code_new)};
        compares++;
        if (got !== want)
            fail($sformatf("%s: RDATA READY D D_N WS WS_N are %h %b %h %h %h %h, model %h %b %h %h %h %h", where,
                           got[53:47], got[46], got[45:39], got[38:32], got[31:16], got[15:0],
                           want[53:47], want[46], want[45:39], want[38:32], want[31:16], want[15:0]));
    endtask

    // clock, model and sequencer

    longint t_fall = 0;

    initial begin
        forever begin
            #(HALF - GAP);
            sample(CLK ? "1 ns before a falling edge" : "1 ns before a rising edge");
            #(GAP);
            CLK = !CLK;
            if (CLK) begin
                model_rise();
                if (!PD) edges_low++;
            end else begin
                t_fall = $time;
                model_fall();
            end
        end
    end

    // RUN and READY of the sequencer, a little after the rising edge as from its registers
    always @(posedge CLK) begin
        #(2 * GAP);
        RUN    = !PD && edges_low >= RUN_EDGE;
        RDY_IN = !PD && edges_low >= RDY_EDGE;
    end

    // continuous checks

    always @(WS or CLK) begin
        #(SETTLE);
        if (checking && !$isunknown(WS)) begin
            if ($countones(WS) > 1) fail($sformatf("WS %h is not one-hot", WS));
            if (WS != 0 && CLK) fail($sformatf("WS %h is high while CLK is high", WS));
        end
    end

    always @(D) begin
        if (checking && !RST && WS != 0 && $time - t_fall > D_WINDOW)
            fail($sformatf("D moved to %h while WS %h was high", D, WS));
    end

    // stimulus

    int unsigned seed = 32'd20250611;

    function automatic longint urange(longint lo, longint hi);
        return lo + longint'($urandom(seed)) % (hi - lo + 1);
    endfunction

    // wait to a random point inside one of the next clock phases, clear of both edges
    task automatic mid_phase();
        longint t, d;
        t = $time + urange(1, PERIOD);
        d = t % HALF;
        if (d < 20 * GAP) t += 20 * GAP - d;
        if (d > HALF - 20 * GAP) t += HALF - d + 20 * GAP;
        #(t - $time);
    endtask

    // wait to 100 ns after the next rising edge
    task automatic after_rise();
        longint t;
        t = (($time - HALF) / PERIOD + 1) * PERIOD + HALF + 100_000;
        if (t - $time > PERIOD) t -= PERIOD;
        #(t - $time);
    endtask

    task automatic set_pd(logic v);
        mid_phase();
        PD = v;
        if (v) begin
            RUN = 0;
            RDY_IN = 0;
        end else
            edges_low = 0;
    endtask

    int resets = 0, unknown_checks = 0;

    task automatic pulse_rst(longint width);
        mid_phase();
        RST = 1;
        model_reset();
        fork
            begin
                #(PERIOD);
                unknown_checks++;
                if ($isunknown(outs)) begin
                    reset_unknowns++;
                    $display("FAIL at %0.3f ns: outputs %b one clock after RST rose", $realtime / 1000.0, outs);
                end
            end
        join_none
        #(width);
        mid_phase();
        RST = 0;
        model_reset();
        resets++;
        checking = 1;
    endtask

    function automatic logic [6:0] random_code();
        case (urange(0, 9))
            0:       return 7'b1000000;
            1:       return 7'b1000001;
            2:       return 7'b0111111;
            3:       return 7'b0000000;
            default: return 7'(urange(0, 127));
        endcase
    endfunction

    // one period of port traffic: a read of a random address and, with probability p %, a write
    task automatic port_cycle(int p);
        after_rise();
        WADDR = 4'(urange(0, 15));
        WE    = urange(0, 99) < p;
        WDATA = WE ? random_code() : 7'(urange(0, 127));
    endtask

    task automatic traffic(int periods, int p);
        repeat (periods) port_cycle(p);
        after_rise();
        WE = 0;
    endtask

    int sleeps_long = 0, sleeps_short = 0;

    // the first time at or after t that keeps 20 ns from both clock edges
    function automatic longint clear_of_edges(longint t);
        longint d;
        d = t % HALF;
        if (d < 20 * GAP) return t + 20 * GAP - d;
        if (d > HALF - 20 * GAP) return t + HALF - d + 20 * GAP;
        return t;
    endfunction

    // PD high for periods rising edges' worth of port traffic with writes at p %, or for a pulse
    // shorter than a period
    task automatic sleep(longint periods, int p = 10);
        set_pd(1);
        if (periods >= HOLD + 2) sleeps_long++; else sleeps_short++;
        if (periods == 0) begin
            #(clear_of_edges($time + urange(2_000, 990_000)) - $time);
            PD = 0;
            edges_low = 0;
            return;
        end
        repeat (periods) port_cycle(p);
        after_rise();
        WE = 0;
        set_pd(0);
    endtask

    initial begin
        int k;

        // power-up: PD high, reset, then a wake with no writes
        PD = 1;
        RST = 0;
        #(3 * PERIOD + 123_000);
        pulse_rst(2 * PERIOD);
        traffic(3, 0);
        set_pd(0);
        traffic(25, 0);

        // write the whole file, then read it back while the refresh runs
        for (k = 0; k < 16; k++) begin
            after_rise();
            WE = 1;
            WADDR = 4'(k);
            WDATA = random_code();
        end
        traffic(40, 0);

        // random writes and reads during refresh
        traffic(400, 30);
        traffic(60, 3);

        // short sleeps, including pulses shorter than a period and sleeps just short of the hold
        for (k = 0; k < 60; k++) begin
            sleep(k < 10 ? 0 : urange(1, HOLD > 1000 ? 60 : HOLD - 1), k % 2 ? 10 : 0);
            traffic(urange(1, 40), urange(0, 1) ? 10 : 0);
        end

        // sleeps around the hold time and far past it, with writes in power-down
        // each from a complete pass, so that the expiry shows on READY
        for (k = 0; k < LONG_RUNS; k++) begin
            traffic(urange(20, 30), 0);
            sleep(HOLD - 6 + urange(0, 6 + (k % 3 == 2 ? 3 * HOLD : 0)), k % 5 == 4 ? 5 : 0);
            traffic(urange(2, 40), urange(0, 1) ? 15 : 0);
        end

        // reset in the middle of things: awake, during a pass, in power-down
        for (k = 0; k < 12; k++) begin
            traffic(urange(0, 30), 25);
            if (k % 3 == 2) set_pd(1);
            pulse_rst(urange(1_000, 3 * PERIOD));
            traffic(urange(0, 5), 25);
            if (PD) set_pd(0);
            traffic(urange(5, 30), 10);
        end

        // random mix
        for (k = 0; k < 200; k++) begin
            case (urange(0, 9))
                0, 1, 2, 3:  traffic(urange(1, 30), urange(0, 60));
                4, 5:        sleep(urange(0, HOLD > 1000 ? 300 : HOLD + 5));
                6:           sleep(urange(HOLD, 2 * HOLD) > 1000 ? urange(50, 300) : urange(HOLD, 2 * HOLD));
                7:           pulse_rst(urange(1_000, 2 * PERIOD));
                default:     traffic(urange(17, 40), 0);
            endcase
        end
        traffic(40, 0);

        if (compares < 10000 || valid_sets < 50 || expiries < LONG_RUNS / 3 || sat_writes < 10 || resets < 20)
            fail($sformatf("the stimulus did less than planned: %0d compares, %0d passes, %0d expiries, %0d writes of -64, %0d resets",
                           compares, valid_sets, expiries, sat_writes, resets));

        $display("wctl_tb: stimulus complete at %0.3f us", $realtime / 1.0e6);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("compares = %0d", compares);
        $display("writes = %0d", writes);
        $display("strobes = %0d", strobes_done);
        $display("passes = %0d", valid_sets);
        $display("expiries = %0d", expiries);
        $display("resets = %0d", resets);
        $display("long_sleeps = %0d", sleeps_long);
        $display("short_sleeps = %0d", sleeps_short);
        $finish;
    end

endmodule
