// ---------------------------------------------------------------------------
// linearity.sv    DAC current, INL and DNL at every code
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module linearity;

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

    initial begin
        wait (dut.ready === 1'b1);
        if (!(dut.dac_lsb_ua() > 0.0))
            $fatal(1, "linearity: full scale is not above zero scale");

        for (int value = 0; value < 64; value++) begin
            $display("current %0d %.9g", value, dut.dac_ua(value));
            $display("inl %0d %.9g", value, dut.dac_inl_lsb(value));
            if (value > 0)
                $display("dnl %0d %.9g", value, dut.dac_dnl_lsb(value));
        end
        $finish(0);
    end

endmodule
