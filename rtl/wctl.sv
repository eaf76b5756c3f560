// Weight controller of the layer. Sixteen 7-bit codes sit in latches that a registered write port
// opens for the low half of a period. A refresh pointer walks the words once a period while RUN is
// high: each code goes to the DAC on the falling edge, offset by 64, with its write strobe for the
// low half that follows. RDATA is a registered read with a multiplexer of its own, loaded at each
// rising edge with the code at the WADDR of that edge.
module wctl #(
    parameter int HOLD_CYCLES = 128
) (
    input  logic        CLK,
    input  logic        PD,
    input  logic        RST,
    input  logic        RUN,
    input  logic        RDY_IN,
    input  logic        WE,
    input  logic [3:0]  WADDR,
    input  logic [6:0]  WDATA,
    output logic [6:0]  RDATA,
    output logic        READY,
    output logic [6:0]  D,
    output logic [6:0]  D_N,
    output logic [15:0] WS,
    output logic [15:0] WS_N
);

    localparam int SLEEP_BITS = HOLD_CYCLES > 2 ? $clog2(HOLD_CYCLES) : 1;

    logic clk_n;
    assign clk_n = ~CLK;

    // write port
    logic       we_q;
    logic [3:0] waddr_q;
    logic [6:0] wdata_q;

    always_ff @(posedge CLK or posedge RST) begin
        if (RST) begin
            we_q    <= 1'b0;
            waddr_q <= '0;
            wdata_q <= '0;
        end else begin
            we_q    <= WE;
            waddr_q <= WADDR;
            wdata_q <= (WDATA == 7'b1000000) ? 7'b1000001 : WDATA;
        end
    end

    // Register file
    // A word's latches open for the low half after the edge that sampled the write. The enable
    // moves only after a rising edge, while CLK holds the gate shut. The latches take their data
    // from a copy made at the falling edge, so it holds for a half period after they close: taken
    // straight from wdata_q, which moves at the closing edge itself, a word caught part of the next
    // write's code in the transistor-level pattern bench (doc/notes/wctl-write-hold.rst). Reset
    // opens every word with the copy cleared, so the file comes out of reset at zero with no reset
    // in the latches.
    logic [6:0] wdata_n;

    always_ff @(negedge CLK or posedge RST) begin
        if (RST) wdata_n <= '0;
        else     wdata_n <= wdata_q;
    end

    logic [15:0][6:0] words;

    for (genvar i = 0; i < 16; i++) begin : file
        logic open;
        assign open = RST | (clk_n & we_q & (waddr_q == 4'(i)));
        always_latch begin
            if (open) words[i] <= wdata_n;
        end
    end

    // refresh pointer
    logic [3:0] ra;
    logic [6:0] read_word;
    assign read_word = words[ra];

    // DAC code and strobe enable, on the falling edge
    // RUN is sampled here once, so the pointer and the pass count step on a settled bit. RUN also
    // gates the strobe directly, because it falls at once when PD rises.
    logic [6:0] code;
    logic       live;

    always_ff @(negedge CLK or posedge RST) begin
        if (RST) begin
            code <= '0;
            live <= 1'b0;
        end else begin
            code <= read_word;
            live <= RUN;
        end
    end

    assign D   = {~code[6], code[5:0]};
    assign D_N = ~D;

    for (genvar i = 0; i < 16; i++) begin : strobe
        assign WS[i]   = clk_n & live & RUN & (ra == 4'(i));
        assign WS_N[i] = ~WS[i];
    end

    // read port
    always_ff @(posedge CLK or posedge RST) begin
        if (RST) RDATA <= '0;
        else     RDATA <= words[WADDR];
    end

    // Sleep timer
    // counts rising edges with PD high after its synchroniser and expires at HOLD_CYCLES
    logic [1:0]            pd_sync;
    logic [SLEEP_BITS-1:0] sleep;
    logic                  asleep, expire;

    assign asleep = pd_sync[1];
    assign expire = asleep && sleep == SLEEP_BITS'(HOLD_CYCLES - 1);

    always_ff @(posedge CLK or posedge RST) begin
        if (RST) begin
            pd_sync <= '0;
            sleep   <= '0;
        end else begin
            pd_sync <= {pd_sync[0], PD};
            sleep   <= asleep ? sleep + 1'b1 : '0;
        end
    end

    // Pointer, pass count and valid
    // A strobe counts once its falling edge has passed with RUN high. A write sampled at one edge
    // lands in its latch after the next falling edge has already taken a code, so the pass also
    // restarts at the edge after the write.
    logic [3:0] pass;
    logic       valid, cut;

    // A strobe that PD cut short may have left its cell half written, so it clears valid.
    assign cut = live & ~RUN;

    always_ff @(posedge CLK or posedge RST) begin
        if (RST) begin
            ra    <= '0;
            pass  <= '0;
            valid <= 1'b0;
        end else begin
            if (live) ra <= ra + 1'b1;
            if (WE || we_q || expire || cut) pass <= '0;
            else if (live)                   pass <= pass + 1'b1;
            if (WE || expire || cut)                     valid <= 1'b0;
            else if (live && !we_q && pass == 4'd15)     valid <= 1'b1;
        end
    end

    assign READY = RDY_IN & valid;

endmodule
