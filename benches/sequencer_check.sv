// ---------------------------------------------------------------------------
// sequencer_check.sv    self-checking bench of the sequencer on the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_check;

    localparam int      ROWS         = 16;
    localparam realtime CLOCK_NS     = 100.0;
    localparam realtime END_NS       = 1.3e6;

    // Timing rules of the row slot and the monitor step
    localparam realtime POWER_UP_NS  = 100000.0;
    localparam realtime SLOT_NS      = 15000.0;
    localparam realtime PRECHARGE_NS = 2500.0;
    localparam realtime DAC_ONLY_NS  = 10500.0;
    localparam realtime SELECT_NS    = 45000.0;
    localparam real     READING_PCT  = 1.0;

    // -----------------------------------------------------------------------
    // Sequencer
    // -----------------------------------------------------------------------

    logic        clk     = 1'b0;
    logic        reset_n = 1'b0;
    logic        start   = 1'b1;
    logic [95:0] codes;
    logic [5:0]  code;
    logic        pre, pwm, test;
    logic [3:0]  row, mon_row;
    logic        prog_gate_b, prog_dummy, prog_col_b, write;
    logic        mon_sel, measure, done;

    int row_code [ROWS] = '{8, 63, 16, 32, 48, 12, 24, 40, 56, 20, 28, 36, 44, 52, 60, 10};

    always #(CLOCK_NS / 2) clk = !clk;

    initial
        for (int index = 0; index < ROWS; index++)
            codes[6*index +: 6] = row_code[index];

    test_sequencer sequencer (
        .clk, .reset_n, .start, .codes,
        .code, .pre, .pwm, .test, .row, .prog_gate_b, .prog_dummy, .prog_col_b, .write,
        .mon_row, .mon_sel, .measure, .done
    );

    // -----------------------------------------------------------------------
    // Row drivers and column model
    // -----------------------------------------------------------------------

    logic [ROWS-1:0] gate_b, dummy, col_b, write_row, sel_b;
    real             vtest = 3.0;
    real             led_ua [ROWS][1][1];
    real             mon_ua [1];

    for (genvar index = 0; index < ROWS; index++) begin : drivers
        assign gate_b[index]    = (row == index) ? prog_gate_b : 1'b1;
        assign dummy[index]     = (row == index) ? prog_dummy  : 1'b0;
        assign col_b[index]     = (row == index) ? prog_col_b  : 1'b1;
        assign write_row[index] = (row == index) ? write       : 1'b0;
        assign sel_b[index]     = (mon_row == index) ? !mon_sel : 1'b1;
    end

    column #(.ROWS(ROWS)) model (
        .code, .pre, .pwm, .test, .vtest, .frame(1'b0),
        .prog_gate_b(gate_b), .prog_dummy(dummy), .prog_col_b(col_b), .write(write_row),
        .mon_sel_b(sel_b), .led_ua, .mon_ua
    );

    // -----------------------------------------------------------------------
    // Failure log
    // -----------------------------------------------------------------------

    int failures = 0;

    task automatic fail(input string message);
        $display("FAIL at %.1f us: %s", $realtime / 1000.0, message);
        failures++;
    endtask

    // -----------------------------------------------------------------------
    // Checks, sampled mid-cycle
    // -----------------------------------------------------------------------
    // Every sequencer output is registered, so a sample half a cycle after
    // the rising edge sees each edge once. An edge is dated to the rising
    // clock edge before the sample.

    realtime released_at;
    realtime col_on_at [ROWS];
    realtime gate_on_at [ROWS];
    realtime gate_off_at [ROWS];
    realtime selected_at [ROWS];
    realtime pre_off_at;
    realtime code_changed_at;
    realtime last_gate_on;
    realtime last_column_off;
    int      programmed [ROWS];
    int      bits_written [ROWS];
    int      selected [ROWS];
    int      measured [ROWS];
    int      next_row;
    int      next_selection;
    bit      reported_unknown;
    bit      finished;
    bit      timed_out;
    bit      test_seen;

    logic [ROWS-1:0] last_gate_b, last_dummy, last_col_b, last_write, last_sel_b;
    logic            last_pre, last_pwm, last_test, last_measure, last_mon_sel, last_done;
    logic [5:0]      last_code;
    logic [3:0]      last_row, last_mon_row;
    logic            write_pwm [ROWS];

    // Icarus 13 reports $isunknown of a concatenation as 1 whatever its bits,
    // so the outputs are reduced with an XOR instead.
    function automatic bit unknown_outputs();
        return (^{code, pre, pwm, test, row, prog_gate_b, prog_dummy, prog_col_b,
                  write, mon_row, mon_sel, measure, done}) === 1'bx;
    endfunction

    function automatic int selected_row();
        int found;
        found = -1;
        for (int index = 0; index < ROWS; index++)
            if (!sel_b[index])
                found = (found < 0) ? index : -2;
        return found;
    endfunction

    task automatic remember();
        last_gate_b  = gate_b;
        last_dummy   = dummy;
        last_col_b   = col_b;
        last_write   = write_row;
        last_sel_b   = sel_b;
        last_pre     = pre;
        last_pwm     = pwm;
        last_test    = test;
        last_measure = measure;
        last_mon_sel = mon_sel;
        last_done    = done;
        last_code    = code;
        last_row     = row;
        last_mon_row = mon_row;
    endtask

    // Row slot of row r
    task automatic check_slot(input int r, input realtime edge_at);
        real expected;

        // column and gate switches on
        if (last_col_b[r] && !col_b[r])
            col_on_at[r] = edge_at;
        if (last_gate_b[r] && !gate_b[r]) begin
            programmed[r]++;
            gate_on_at[r] = edge_at;
            if (programmed[r] > 1)
                fail($sformatf("row %0d programmed again", r));
            if (r != next_row)
                fail($sformatf("row %0d programmed where row %0d was due", r, next_row));
            next_row = r + 1;
            if (r == 0 && edge_at - released_at < POWER_UP_NS)
                fail($sformatf("first row programmed %.1f us after reset, before power-up",
                               (edge_at - released_at) / 1000.0));
            if (r > 0 && edge_at - last_gate_on != SLOT_NS)
                fail($sformatf("row %0d slot of %.1f us", r, (edge_at - last_gate_on) / 1000.0));
            last_gate_on = edge_at;
            if (model.latch[r][0][0] !== 1'b0)
                fail($sformatf("row %0d is lit while it is programmed", r));
            if (!pre)
                fail($sformatf("row %0d programmed without the precharge", r));
        end

        // sampling
        if (!last_gate_b[r] && gate_b[r]) begin
            gate_off_at[r] = edge_at;
            if (pre)
                fail($sformatf("row %0d sampled while the precharge drives col", r));
            else if (edge_at - pre_off_at < DAC_ONLY_NS)
                fail($sformatf("row %0d settled on the DAC alone for %.1f us", r,
                               (edge_at - pre_off_at) / 1000.0));
            if (pre_off_at - col_on_at[r] < PRECHARGE_NS)
                fail($sformatf("row %0d precharged for %.1f us", r,
                               (pre_off_at - col_on_at[r]) / 1000.0));
            if (code != row_code[r] || code_changed_at > col_on_at[r])
                fail($sformatf("row %0d sampled code %0d, not a steady %0d", r, code, row_code[r]));
            expected = model.copied_ua(row_code[r]);
            if ($abs(model.held_ua[r][0][0] - expected) > 1.0e-9 * expected)
                fail($sformatf("row %0d holds %.6g uA, not %.6g uA", r,
                               model.held_ua[r][0][0], expected));
        end

        // dummy and column switch off again
        if (!last_dummy[r] && dummy[r] && !gate_b[r])
            fail($sformatf("row %0d dummy turned off after the gate switch turned on", r));
        if (last_dummy[r] && !dummy[r] && (!gate_b[r] || !(edge_at > gate_off_at[r])))
            fail($sformatf("row %0d dummy turned on before the gate switch turned off", r));
        if (!last_col_b[r] && col_b[r]) begin
            last_column_off = edge_at;
            if (!gate_b[r] || dummy[r])
                fail($sformatf("row %0d left col before its gate was sampled and its dummy on", r));
        end

        // latch writes
        if (!last_write[r] && write_row[r])
            write_pwm[r] = pwm;
        if (write_row[r] && pwm !== write_pwm[r])
            fail($sformatf("row %0d pwm changed during its write", r));
        if (!last_write[r] && write_row[r] && !col_b[r])
            fail($sformatf("row %0d written while on the column", r));
        if (last_write[r] && !write_row[r] && programmed[r] > 0 && gate_off_at[r] > 0) begin
            bits_written[r]++;
            if (model.latch[r][0][0] !== 1'b1)
                fail($sformatf("row %0d latch not set to 1 after its slot", r));
        end

        // switches that must never conduct together
        if (!gate_b[r] && !dummy[r])
            fail($sformatf("row %0d gate switch and dummy both on", r));
        if (!gate_b[r] && col_b[r])
            fail($sformatf("row %0d gate switch on without the column switch", r));
    endtask

    // Monitor step
    task automatic check_monitor(input realtime edge_at);
        int  r;
        real pixel, error;

        if (!last_test && test) begin
            test_seen = 1'b1;
            for (int index = 0; index < ROWS; index++)
                if (programmed[index] != 1 || bits_written[index] < 1)
                    fail($sformatf("test mode entered before row %0d was programmed and set", index));
        end
        if (last_mon_sel && mon_sel && mon_row != last_mon_row)
            fail("mon_row changed during a selection");

        for (int index = 0; index < ROWS; index++) begin
            if (last_sel_b[index] && !sel_b[index]) begin
                selected[index]++;
                selected_at[index] = edge_at;
                if (index != next_selection)
                    fail($sformatf("row %0d selected where row %0d was due", index, next_selection));
                next_selection = index + 1;
                if (selected[index] > 1)
                    fail($sformatf("row %0d selected again", index));
            end
            if (!last_sel_b[index] && sel_b[index] && measured[index] != 1)
                fail($sformatf("row %0d deselected after %0d measure strobes", index, measured[index]));
            if (!sel_b[index] && !test)
                fail($sformatf("row %0d selected outside test mode", index));
        end

        r = selected_row();
        if (r == -2)
            fail("two rows selected at once");
        if (measure && r < 0)
            fail("measure strobe without one selected row");
        if (!last_measure && measure && r >= 0) begin
            measured[r]++;
            if (edge_at - selected_at[r] < SELECT_NS)
                fail($sformatf("row %0d measured %.1f us after its selection", r,
                               (edge_at - selected_at[r]) / 1000.0));
            pixel = led_ua[r][0][0];
            error = pixel > 0.0 ? 100.0 * (mon_ua[0] - pixel) / pixel : 100.0;
            if (!(pixel > 0.0) || $abs(error) > READING_PCT)
                fail($sformatf("row %0d reads %.6g uA against %.6g uA (%.3f %%)", r,
                               mon_ua[0], pixel, error));
        end
        if (!last_done && done) begin
            finished = 1'b1;
            if (next_selection != ROWS || measure || mon_sel)
                fail("done before the last measure ended");
        end
        if (done && test)
            fail("test mode still on after done");
    endtask

    always @(negedge clk) begin
        realtime edge_at;
        edge_at = $realtime - CLOCK_NS / 2;
        if (reset_n) begin
            if (unknown_outputs() && !reported_unknown) begin
                fail("a sequencer output is unknown after reset");
                reported_unknown = 1'b1;
            end
            if (code != last_code) begin
                code_changed_at = edge_at;
                if (col_b != '1)
                    fail("code changed while a pixel was on the column");
            end
            if (row != last_row && (last_gate_b != '1 || last_col_b != '1 || last_dummy != '0
                                    || last_write != '0 || gate_b != '1 || col_b != '1
                                    || dummy != '0 || write_row != '0))
                fail("row address changed while a strobe was active");
            if (!last_pre && pre && gate_b != '1)
                fail("precharge turned on during a sample");
            if (last_pre && !pre)
                pre_off_at = edge_at;
            for (int r = 0; r < ROWS; r++)
                check_slot(r, edge_at);
            check_monitor(edge_at);
        end
        remember();
    end

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------

    initial begin
        #(END_NS);
        timed_out = 1'b1;
    end

    initial begin
        for (int index = 0; index < ROWS; index++) begin
            programmed[index]   = 0;
            bits_written[index] = 0;
            selected[index]     = 0;
            measured[index]     = 0;
            col_on_at[index]    = 0.0;
            gate_on_at[index]   = 0.0;
            gate_off_at[index]  = 0.0;
            selected_at[index]  = 0.0;
            write_pwm[index]    = 1'b0;
        end
        next_row         = 0;
        next_selection   = 0;
        reported_unknown = 1'b0;
        finished         = 1'b0;
        timed_out        = 1'b0;
        test_seen        = 1'b0;
        pre_off_at       = 0.0;
        code_changed_at  = 0.0;
        last_gate_on     = 0.0;
        last_column_off  = 0.0;

        wait (model.ready === 1'b1);
        #(5 * CLOCK_NS);
        @(negedge clk);
        reset_n     = 1'b1;
        released_at = $realtime;

        wait (finished || timed_out);
        #(10 * CLOCK_NS);

        if (!finished)
            fail("done never rose");
        if (!test_seen)
            fail("test mode never entered");
        for (int index = 0; index < ROWS; index++)
            if (programmed[index] != 1 || selected[index] != 1 || measured[index] != 1)
                fail($sformatf("row %0d programmed %0d, selected %0d, measured %0d times", index,
                               programmed[index], selected[index], measured[index]));

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
