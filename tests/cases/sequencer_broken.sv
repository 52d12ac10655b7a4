// ---------------------------------------------------------------------------
// sequencer_broken.sv    sequencer stand-in that does not compile
// ---------------------------------------------------------------------------

module test_sequencer (
    input  logic clk,
    output logic code
);

    always_ff @(posedge clk)
        code <= undeclared_signal;

endmodule
