// ---------------------------------------------------------------------------
// sequencer_reset.sv    sequencer outputs left unknown by reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset;

    localparam realtime CLOCK_NS = 100.0;

    logic        clk     = 1'b0;
    logic        reset_n = 1'b1;
    logic        start   = 1'b0;
    logic [95:0] codes   = '0;
    logic [5:0]  code;
    logic        pre, pwm, test;
    logic [3:0]  row, mon_row;
    logic        prog_gate_b, prog_dummy, prog_col_b, write;
    logic        mon_sel, measure, done;

    test_sequencer sequencer (
        .clk, .reset_n, .start, .codes,
        .code, .pre, .pwm, .test, .row, .prog_gate_b, .prog_dummy, .prog_col_b, .write,
        .mon_row, .mon_sel, .measure, .done
    );

    // -----------------------------------------------------------------------
    // Unknown bits of each output
    // -----------------------------------------------------------------------
    // An output counts once, however many of its bits are unknown and at
    // however many of the two checks.

    localparam int OUTPUTS = 13;

    string names [OUTPUTS] = '{
        "code", "pre", "pwm", "test", "row", "prog_gate_b", "prog_dummy", "prog_col_b",
        "write", "mon_row", "mon_sel", "measure", "done"
    };
    bit    unknown [OUTPUTS];

    task automatic look(input int output_index, input logic [5:0] value, input int width);
        for (int index = 0; index < width; index++)
            if (value[index] === 1'bx || value[index] === 1'bz)
                unknown[output_index] = 1'b1;
    endtask

    task automatic look_all();
        look(0,  code,        6);
        look(1,  pre,         1);
        look(2,  pwm,         1);
        look(3,  test,        1);
        look(4,  row,         4);
        look(5,  prog_gate_b, 1);
        look(6,  prog_dummy,  1);
        look(7,  prog_col_b,  1);
        look(8,  write,       1);
        look(9,  mon_row,     4);
        look(10, mon_sel,     1);
        look(11, measure,     1);
        look(12, done,        1);
    endtask

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------
    // Reset is asserted with the clock stopped, which shows that it acts
    // without a clock edge, and then held across clock edges and released.

    initial begin
        int count;
        foreach (unknown[index])
            unknown[index] = 1'b0;

        #(CLOCK_NS);
        reset_n = 1'b0;
        #(CLOCK_NS);
        look_all();

        repeat (4) begin
            #(CLOCK_NS / 2) clk = 1'b1;
            #(CLOCK_NS / 2) clk = 1'b0;
        end
        reset_n = 1'b1;
        repeat (4) begin
            #(CLOCK_NS / 2) clk = 1'b1;
            #(CLOCK_NS / 2) clk = 1'b0;
        end
        look_all();

        count = 0;
        for (int index = 0; index < OUTPUTS; index++)
            if (unknown[index]) begin
                $display("unknown after reset: %s", names[index]);
                count++;
            end
        $display("unknown_outputs = %0d", count);
        $finish(0);
    end

endmodule
