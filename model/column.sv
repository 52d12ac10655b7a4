// ---------------------------------------------------------------------------
// column.sv    real-number model of the pixel column
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module column #(
    parameter int  ROWS              = 16,
    parameter int  COLUMNS           = 1,
    parameter int  SUBPIXELS         = 1,
    parameter real MONITOR_SETTLE_NS = 25000.0,
    parameter real REFRESH_NS        = 100.0
) (
    input  logic [COLUMNS-1:0][5:0] code,
    input  logic                    pre,
    input  logic [COLUMNS-1:0]      pwm,
    input  logic                    test,
    input  real                     vtest,
    input  logic                    frame,

    input  logic [ROWS-1:0]         prog_gate_b,
    input  logic [ROWS-1:0]         prog_dummy,
    input  logic [ROWS-1:0]         prog_col_b,
    input  logic [ROWS-1:0]         write,
    input  logic [ROWS-1:0]         mon_sel_b,

    output real                     led_ua [ROWS][COLUMNS][SUBPIXELS],
    output real                     mon_ua [COLUMNS]
);

    // -----------------------------------------------------------------------
    // Parameters from the block runs
    // -----------------------------------------------------------------------

    real bit_ua [6];
    real copier_error_code8_pct;
    real copier_error_code63_pct;
    real droop_pct_per_ms;
    real monitor_gain;
    real monitor_offset_ua;

    // copier error = copier_constant_pct + copier_slope_pct / sqrt(I / 1 uA)
    real copier_constant_pct;
    real copier_slope_pct;

    string parameter_names [11] = '{
        "dac_bit0_ua", "dac_bit1_ua", "dac_bit2_ua", "dac_bit3_ua", "dac_bit4_ua",
        "dac_bit5_ua", "copier_error_code8_pct", "copier_error_code63_pct",
        "droop_pct_per_ms", "monitor_gain", "monitor_offset_ua"
    };

    function automatic int parameter_index(input string name);
        foreach (parameter_names[index])
            if (name == parameter_names[index])
                return index;
        return -1;
    endfunction

    function automatic bit finite(input real value);
        return value == value && value < 1.0e300 && value > -1.0e300;
    endfunction

    task automatic read_parameters();
        string path, line, name, extra;
        real   value;
        real   values [11];
        int    seen [11];
        int    handle, count, index, number;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "column: no +parameters=FILE given");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "column: cannot read parameter file %s", path);

        foreach (seen[index])
            seen[index] = 0;
        number = 0;
        while ($fgets(line, handle) > 0) begin
            number++;
            name  = "";
            extra = "";
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count <= 0 || name.substr(0, 0) == "#")
                continue;
            if (count != 2 || !finite(value))
                $fatal(1, "column: %s line %0d is not 'name value'", path, number);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "column: %s line %0d has unknown parameter %s", path, number, name);
            if (seen[index])
                $fatal(1, "column: %s line %0d repeats parameter %s", path, number, name);
            seen[index]   = 1;
            values[index] = value;
        end
        $fclose(handle);

        for (index = 0; index < 11; index++)
            if (!seen[index])
                $fatal(1, "column: %s has no parameter %s", path, parameter_names[index]);

        for (int k = 0; k < 6; k++) begin
            bit_ua[k] = values[k];
            if (bit_ua[k] <= 0.0)
                $fatal(1, "column: dac_bit%0d_ua must be positive", k);
        end
        copier_error_code8_pct  = values[6];
        copier_error_code63_pct = values[7];
        droop_pct_per_ms        = values[8];
        monitor_gain            = values[9];
        monitor_offset_ua       = values[10];
    endtask

    // -----------------------------------------------------------------------
    // Equations
    // -----------------------------------------------------------------------

    function automatic real dac_ua(input logic [5:0] value);
        real sum;
        sum = 0.0;
        for (int k = 0; k < 6; k++)
            if (value[k])
                sum += bit_ua[k];
        return sum;
    endfunction

    // DAC linearity, end-point fit in LSB of the full scale over 63
    function automatic real dac_lsb_ua();
        return (dac_ua(6'd63) - dac_ua(6'd0)) / 63.0;
    endfunction

    function automatic real dac_inl_lsb(input logic [5:0] value);
        return (dac_ua(value) - dac_ua(6'd0)) / dac_lsb_ua() - value;
    endfunction

    function automatic real dac_dnl_lsb(input logic [5:0] value);
        return (dac_ua(value) - dac_ua(value - 6'd1)) / dac_lsb_ua() - 1.0;
    endfunction

    // Residual charge after the dummy moves the held gate by q/Cs, which
    // costs gm/I of the current. gm/I falls as 1/sqrt(I) in strong
    // inversion, and the constant term carries the output-conductance part.
    function automatic real copier_error_pct(input real current_ua);
        if (current_ua <= 0.0)
            return 0.0;
        return copier_constant_pct + copier_slope_pct / $sqrt(current_ua);
    endfunction

    function automatic real copied_ua(input logic [5:0] value);
        real current;
        current = dac_ua(value);
        return current * (1.0 + copier_error_pct(current) / 100.0);
    endfunction

    function automatic real droop_factor(input realtime held_ns);
        return 1.0 + droop_pct_per_ms / 100.0 * held_ns / 1.0e6;
    endfunction

    task automatic fit_copier();
        real low, high;
        low  = 1.0 / $sqrt(dac_ua(6'd8));
        high = 1.0 / $sqrt(dac_ua(6'd63));
        copier_slope_pct    = (copier_error_code8_pct - copier_error_code63_pct) / (low - high);
        copier_constant_pct = copier_error_code63_pct - copier_slope_pct * high;
    endtask

    // -----------------------------------------------------------------------
    // Pixel and monitor state
    // -----------------------------------------------------------------------
    // A pixel starts with its gate at vdd, so it sinks nothing until its
    // first programming.

    real     held_ua    [ROWS][COLUMNS][SUBPIXELS];
    realtime sampled_at [ROWS][COLUMNS][SUBPIXELS];
    logic    latch      [ROWS][COLUMNS][SUBPIXELS];
    logic    gate_on    [ROWS];
    realtime selected_at;
    logic    ready;

    // With ping-pong sub-pixels one sub-pixel of each site drives while the
    // other is programmed and held dark.
    function automatic bit drives(input int subpixel);
        return SUBPIXELS == 1 || subpixel == int'(frame === 1'b1);
    endfunction

    initial begin
        ready = 1'b0;
        for (int row = 0; row < ROWS; row++) begin
            gate_on[row] = 1'b0;
            for (int column = 0; column < COLUMNS; column++)
                for (int subpixel = 0; subpixel < SUBPIXELS; subpixel++) begin
                    held_ua[row][column][subpixel]    = 0.0;
                    sampled_at[row][column][subpixel] = 0.0;
                    latch[row][column][subpixel]      = 1'b0;
                end
        end
        selected_at = 0.0;
        read_parameters();
        fit_copier();
        ready = 1'b1;
    end

    // -----------------------------------------------------------------------
    // Programming, latch writes and selection
    // -----------------------------------------------------------------------
    // The gate is sampled when prog_gate_b rises while the column switch
    // still joins the source to col.

    task automatic program_rows();
        for (int row = 0; row < ROWS; row++) begin
            if (gate_on[row] && prog_gate_b[row] === 1'b1 && prog_col_b[row] === 1'b0)
                for (int column = 0; column < COLUMNS; column++)
                    for (int subpixel = 0; subpixel < SUBPIXELS; subpixel++)
                        if (SUBPIXELS == 1 || !drives(subpixel)) begin
                            held_ua[row][column][subpixel]    = copied_ua(code[column]);
                            sampled_at[row][column][subpixel] = $realtime;
                        end
            gate_on[row] = (prog_gate_b[row] === 1'b0);
        end
    endtask

    task automatic write_latches();
        for (int row = 0; row < ROWS; row++)
            if (write[row] === 1'b1)
                for (int column = 0; column < COLUMNS; column++)
                    for (int subpixel = 0; subpixel < SUBPIXELS; subpixel++)
                        if (drives(subpixel))
                            latch[row][column][subpixel] = pwm[column];
    endtask

    logic [ROWS-1:0] selection;
    logic            test_mode;
    int              settle_serial;
    int              settle_wake;

    // monl charges from its parked 0 V before the conveyor copies anything,
    // so mon reads the offset alone until the selection has settled.
    task automatic track_selection();
        logic [ROWS-1:0] now_selected;
        now_selected = test === 1'b1 ? ~mon_sel_b : '0;
        if (now_selected !== selection || (test === 1'b1) !== test_mode) begin
            selection   = now_selected;
            test_mode   = (test === 1'b1);
            selected_at = $realtime;
            settle_serial++;
            settle_wake <= #(MONITOR_SETTLE_NS) settle_serial;
        end
        if (test_mode && (vtest < 2.5 || vtest > 3.5))
            $fatal(1, "column: vtest %.3f V lies outside 2.5 to 3.5 V", vtest);
    endtask

    // -----------------------------------------------------------------------
    // Outputs
    // -----------------------------------------------------------------------

    task automatic drive_outputs();
        real     pixel_ua, monitor_sum;
        realtime now;
        bit      settled;

        now     = $realtime;
        settled = (now - selected_at) >= MONITOR_SETTLE_NS;
        for (int column = 0; column < COLUMNS; column++) begin
            monitor_sum = 0.0;
            for (int row = 0; row < ROWS; row++)
                for (int subpixel = 0; subpixel < SUBPIXELS; subpixel++) begin
                    pixel_ua = 0.0;
                    if (drives(subpixel) && latch[row][column][subpixel] === 1'b1)
                        pixel_ua = held_ua[row][column][subpixel]
                                 * droop_factor(now - sampled_at[row][column][subpixel]);
                    if (test_mode && !selection[row])
                        pixel_ua = 0.0;
                    led_ua[row][column][subpixel] = pixel_ua;
                    monitor_sum += pixel_ua;
                end
            if (!test_mode)
                mon_ua[column] = 0.0;
            else if (!settled || selection == '0)
                mon_ua[column] = monitor_offset_ua;
            else
                mon_ua[column] = monitor_gain * monitor_sum + monitor_offset_ua;
        end
    endtask

    // -----------------------------------------------------------------------
    // Evaluation
    // -----------------------------------------------------------------------
    // One process does every step, so a sample, a latch write and the
    // outputs never race each other. The tick keeps the droop moving.

    logic tick = 1'b0;
    always #(REFRESH_NS) tick = !tick;

    initial begin
        selection     = '0;
        test_mode     = 1'b0;
        settle_serial = 0;
        settle_wake   = 0;
    end

    always @(tick, code, pwm, test, vtest, frame, prog_gate_b, prog_col_b, write,
             mon_sel_b, settle_wake, ready) begin
        if (ready) begin
            program_rows();
            write_latches();
            track_selection();
            drive_outputs();
        end
    end

endmodule
