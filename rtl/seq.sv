// Wake-up sequencer for the column. While PD is high every register is cleared,
// the analog enable is off, the summing node is clamped and the output is held at
// VREF. When PD falls, EN follows at once, and a row of five flip-flops fills with
// ones on the following clock edges. The first two synchronise the release, the
// third opens the clamp at edge 3, the fourth lets go of the output at edge 4 and
// the fifth raises READY at edge 5.
module seq (
    input  logic PD,
    input  logic CLK,
    output logic EN,
    output logic EN_N,
    output logic CLAMP,
    output logic CLAMP_N,
    output logic HOLD,
    output logic HOLD_N,
    output logic READY
);

    logic [1:0] sync;
    logic       clamp;
    logic [1:0] settle;

    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            sync   <= '0;
            clamp  <= 1'b1;
            settle <= '0;
        end else begin
            sync   <= {sync[0], 1'b1};
            clamp  <= ~sync[1];
            settle <= {settle[0], ~clamp};
        end
    end

    assign EN      = ~PD;
    assign EN_N    = PD;
    assign CLAMP   = clamp;
    assign CLAMP_N = ~clamp;
    assign HOLD    = ~settle[0];
    assign HOLD_N  = settle[0];
    assign READY   = settle[1];

endmodule
