// ---------------------------------------------------------------------------
// model_behaviour.sv    display, droop, monitor and ping-pong of the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_behaviour;

    localparam int ROWS = 4;

    logic [1:0][5:0] code        = '0;
    logic            pre         = 1'b1;
    logic [1:0]      pwm         = '0;
    logic            test        = 1'b0;
    real             vtest       = 3.0;
    logic            frame       = 1'b0;
    logic [ROWS-1:0] prog_gate_b = '1;
    logic [ROWS-1:0] prog_dummy  = '0;
    logic [ROWS-1:0] prog_col_b  = '1;
    logic [ROWS-1:0] write       = '0;
    logic [ROWS-1:0] mon_sel_b   = '1;

    real single_led [ROWS][1][1];
    real single_mon [1];
    real wide_led   [ROWS][2][2];
    real wide_mon   [2];

    column #(.ROWS(ROWS)) single (
        .code(code[0]), .pre, .pwm(pwm[0]), .test, .vtest, .frame,
        .prog_gate_b, .prog_dummy, .prog_col_b, .write, .mon_sel_b,
        .led_ua(single_led), .mon_ua(single_mon)
    );

    column #(.ROWS(ROWS), .COLUMNS(2), .SUBPIXELS(2)) wide (
        .code, .pre, .pwm, .test, .vtest, .frame,
        .prog_gate_b, .prog_dummy, .prog_col_b, .write, .mon_sel_b,
        .led_ua(wide_led), .mon_ua(wide_mon)
    );

    int failures = 0;

    task automatic check(input string what, input real value, input real expected);
        if ($abs(value - expected) > 1.0e-6 * $abs(expected) + 1.0e-9) begin
            $display("FAIL %s: %.7g, expected %.7g", what, value, expected);
            failures++;
        end
    endtask

    // -----------------------------------------------------------------------
    // Row slot and latch write
    // -----------------------------------------------------------------------

    task automatic row_slot(input int row, input logic [5:0] first, input logic [5:0] second,
                            input logic [1:0] bits);
        code            = {second, first};
        prog_dummy[row] = 1'b1;
        #100;
        prog_col_b[row]  = 1'b0;
        prog_gate_b[row] = 1'b0;
        #2500;
        pre = 1'b0;
        #10500;
        prog_gate_b[row] = 1'b1;
        #100;
        prog_dummy[row] = 1'b0;
        pwm             = bits;
        #400;
        prog_col_b[row] = 1'b1;
        pre             = 1'b1;
        write[row]      = 1'b1;
        #500;
        write[row] = 1'b0;
    endtask

    task automatic write_row(input int row, input logic [1:0] bits);
        pwm        = bits;
        write[row] = 1'b1;
        #500;
        write[row] = 1'b0;
    endtask

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    initial begin
        realtime sampled;
        real     held;
        wait (single.ready === 1'b1 && wide.ready === 1'b1);
        #1000;

        // display and droop
        row_slot(1, 6'd32, 6'd16, 2'b11);
        sampled = $realtime - 1000.0;
        check("row 1 after its slot", single_led[1][0][0], 1.0 * (1.0 - 0.005 * 1.0e-3));
        check("row 0 never programmed", single_led[0][0][0], 0.0);
        #(sampled + 2.0e6 - $realtime);
        check("row 1 after 2 ms", single_led[1][0][0], 0.99);
        write_row(1, 2'b00);
        check("row 1 written dark", single_led[1][0][0], 0.0);

        // monitor
        row_slot(2, 6'd63, 6'd8, 2'b11);
        sampled = $realtime - 1000.0;
        test         = 1'b1;
        mon_sel_b[2] = 1'b0;
        #24000;
        check("mon before monl has settled", single_mon[0], 0.002);
        #2000;
        held = 1.96875 * (1.0 - 0.005 * ($realtime - sampled) / 1.0e6);
        check("pixel current in test mode", single_led[2][0][0], held);
        check("mon after settling", single_mon[0], 0.98 * held + 0.002);
        check("unselected row in test mode", single_led[1][0][0], 0.0);
        mon_sel_b[2] = 1'b1;
        test         = 1'b0;
        #100;
        check("mon in display mode", single_mon[0], 0.0);

        // ping-pong: the programmed sub-pixel is dark until the frame turns
        frame = 1'b0;
        row_slot(3, 6'd16, 6'd4, 2'b11);
        check("column 0 driving sub-pixel", wide_led[3][0][0], 0.0);
        check("column 0 programmed sub-pixel", wide_led[3][0][1], 0.0);
        check("programmed current, column 1", wide.held_ua[3][1][1], 0.125);
        frame = 1'b1;
        write_row(3, 2'b11);
        held = 0.5 * (1.0 - 0.005 * 1.5e-3);
        check("column 0 after the frame turns", wide_led[3][0][1], held);
        check("column 1 after the frame turns", wide_led[3][1][1], held / 4.0);
        check("column 0 sub-pixel held dark", wide_led[3][0][0], 0.0);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
