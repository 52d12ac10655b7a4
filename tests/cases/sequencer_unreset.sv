// ---------------------------------------------------------------------------
// sequencer_unreset.sv    sequencer stand-in leaving two outputs unreset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module test_sequencer (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    input  logic [95:0] codes,

    output logic [5:0]  code,
    output logic        pre,
    output logic        pwm,
    output logic        test,
    output logic [3:0]  row,
    output logic        prog_gate_b,
    output logic        prog_dummy,
    output logic        prog_col_b,
    output logic        write,
    output logic [3:0]  mon_row,
    output logic        mon_sel,
    output logic        measure,
    output logic        done
);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code        <= '0;
            pre         <= 1'b1;
            pwm         <= 1'b0;
            test        <= 1'b0;
            row         <= '0;
            prog_gate_b <= 1'b1;
            prog_dummy  <= 1'b0;
            prog_col_b  <= 1'b1;
            write       <= 1'b0;
            mon_sel     <= 1'b0;
        end else begin
            code <= codes[5:0];
        end
    end

    // mon_row and measure follow registers that reset does not reach
    logic [3:0] step;
    always_ff @(posedge clk)
        step <= step + 1'b1;
    assign mon_row = step;
    assign measure = step[0];
    assign done    = 1'b0;

endmodule
