// ---------------------------------------------------------------------------
// predict.sv    model prediction at code 32 and DAC linearity
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module predict;

    localparam int ROWS = 16;

    logic [5:0]      code        = '0;
    logic            pre         = 1'b1;
    logic            pwm         = 1'b0;
    logic            test        = 1'b0;
    real             vtest       = 3.0;
    logic            frame       = 1'b0;
    logic [ROWS-1:0] prog_gate_b = '1;
    logic [ROWS-1:0] prog_dummy  = '0;
    logic [ROWS-1:0] prog_col_b  = '1;
    logic [ROWS-1:0] write       = '0;
    logic [ROWS-1:0] mon_sel_b   = '1;
    real             led_ua [ROWS][1][1];
    real             mon_ua [1];

    column #(.ROWS(ROWS)) dut (
        .code, .pre, .pwm, .test, .vtest, .frame,
        .prog_gate_b, .prog_dummy, .prog_col_b, .write, .mon_sel_b,
        .led_ua, .mon_ua
    );

    // -----------------------------------------------------------------------
    // One row slot at code 32
    // -----------------------------------------------------------------------

    task automatic row_slot(input int row, input logic [5:0] value, input logic bit_value);
        realtime start;
        start = $realtime;
        code  = value;

        write[row] = 1'b1;
        #400;
        prog_dummy[row] = 1'b1;
        write[row]      = 1'b0;
        #100;
        prog_col_b[row]  = 1'b0;
        prog_gate_b[row] = 1'b0;
        #2500;
        pre = 1'b0;
        #10500;
        prog_gate_b[row] = 1'b1;
        #100;
        prog_dummy[row] = 1'b0;
        pwm             = bit_value;
        #400;
        prog_col_b[row] = 1'b1;
        pre             = 1'b1;
        write[row]      = 1'b1;
        #500;
        write[row] = 1'b0;
        #(15000.0 - ($realtime - start));
    endtask

    // -----------------------------------------------------------------------
    // Linearity from the bit weights, end-point fit
    // -----------------------------------------------------------------------
    // A binary DAC's end-point INL is odd about mid-code, so the largest
    // magnitude always comes twice; the lower code gives the sign.

    function automatic real larger(input real chosen, input real value);
        return $abs(value) > $abs(chosen) + 1.0e-9 ? value : chosen;
    endfunction

    real inl_lsb;
    real dnl_lsb;

    task automatic linearity();
        if (!(dut.dac_lsb_ua() > 0.0))
            $fatal(1, "predict: full scale is not above zero scale");

        inl_lsb = 0.0;
        dnl_lsb = dut.dac_dnl_lsb(6'd1);
        for (int value = 1; value < 64; value++) begin
            inl_lsb = larger(inl_lsb, dut.dac_inl_lsb(value));
            dnl_lsb = larger(dnl_lsb, dut.dac_dnl_lsb(value));
        end
    endtask

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------

    initial begin
        real held, lit;
        wait (dut.ready === 1'b1);
        #1000;

        row_slot(0, 6'd32, 1'b1);
        held = dut.held_ua[0][0][0];
        lit  = led_ua[0][0][0];
        if (!(held > 0.0) || $abs(lit - held) > 1.0e-3 * held)
            $fatal(1, "predict: row 0 is not lit at its programmed current (%g uA, held %g uA)",
                   lit, held);

        linearity();
        $display("model_iled_code32_ua = %.7g", held);
        $display("model_inl_lsb = %.7g", inl_lsb);
        $display("model_dnl_lsb = %.7g", dnl_lsb);
        $finish(0);
    end

endmodule
