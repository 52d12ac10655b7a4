// ---------------------------------------------------------------------------
// testmode_top.sv    sequencer and row decode for the test-mode bench
// ---------------------------------------------------------------------------
// d_cosim passes at most 32 bits through one port, so the vectors are split
// into ports of 32 bits or fewer. The deck lists every port's bits most
// significant first, in the order of the ports.
//
// The 10 MHz clock runs here and never reaches an analog node. As a source
// in the deck, each of its edges was a breakpoint that cut ngspice's step to
// 0.1 ns, which nearly tripled the time points of the run.

`timescale 1ns / 1ps

module testmode_top (
    input  logic [1:0]  control,
    input  logic [31:0] codes_high,
    input  logic [31:0] codes_middle,
    input  logic [31:0] codes_low,
    output logic [10:0] column,
    output logic [15:0] gate_rows,
    output logic [15:0] dummy_rows,
    output logic [15:0] column_rows,
    output logic [15:0] write_rows,
    output logic [15:0] select_rows
);

    logic        clock = 1'b0;
    logic [5:0]  code;
    logic        pre, pwm, test, measure, done;
    logic [3:0]  row, mon_row;
    logic        prog_gate_b, prog_dummy, prog_col_b, write, mon_sel;

    // bench clock
    always #50 clock = ~clock;

    test_sequencer sequencer (
        .clk         (clock),
        .reset_n     (control[1]),
        .start       (control[0]),
        .codes       ({codes_high, codes_middle, codes_low}),
        .code        (code),
        .pre         (pre),
        .pwm         (pwm),
        .test        (test),
        .row         (row),
        .prog_gate_b (prog_gate_b),
        .prog_dummy  (prog_dummy),
        .prog_col_b  (prog_col_b),
        .write       (write),
        .mon_row     (mon_row),
        .mon_sel     (mon_sel),
        .measure     (measure),
        .done        (done)
    );

    // The row drivers cut every write to 250 ns from its rising edge, the
    // shortest write that the datasheet allows, so that the latches are
    // written at the worst timing and not at the sequencer's 300 and 400 ns.
    logic write_cut = 1'b0;

    always @(posedge write) begin
        write_cut = 1'b1;
        #250 write_cut = 1'b0;
    end

    // row drivers, idle levels off the addressed row
    always_comb begin
        for (int r = 0; r < 16; r++) begin
            gate_rows[r]   = (row == r) ? prog_gate_b : 1'b1;
            dummy_rows[r]  = (row == r) ? prog_dummy  : 1'b0;
            column_rows[r] = (row == r) ? prog_col_b  : 1'b1;
            write_rows[r]  = (row == r) ? write_cut   : 1'b0;
            select_rows[r] = !(mon_sel && mon_row == r);
        end
    end

    assign column = {code, pre, pwm, test, measure, done};

endmodule
