// ---------------------------------------------------------------------------
// test_sequencer.sv    test-mode sequencer of the pixel column
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module test_sequencer #(
    parameter int POWER_UP_CYCLES = 1000,
    parameter int SLOT_CYCLES     = 150,
    parameter int SETTLE_CYCLES   = 450,
    parameter int MEASURE_CYCLES  = 10
) (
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

    // -----------------------------------------------------------------------
    // Row slot, in clock cycles from the slot's start
    // -----------------------------------------------------------------------
    // The dummy turns off one cycle before the gate switch turns on and turns
    // on one cycle after the gate switch is off again, so the two switches
    // never conduct together.

    localparam int DARK_WRITE_ON  = 1;
    localparam int DARK_WRITE_OFF = 4;
    localparam int DUMMY_OFF      = 4;
    localparam int PROGRAM_ON     = 5;
    localparam int PRE_OFF        = 30;
    localparam int GATE_OFF       = 135;
    localparam int DUMMY_ON       = 136;
    localparam int PWM_ON         = 137;
    localparam int COLUMN_OFF     = 140;
    localparam int BIT_WRITE_ON   = 141;
    localparam int BIT_WRITE_OFF  = 145;
    localparam int PWM_OFF        = 147;

    // -----------------------------------------------------------------------
    // Monitor step, in clock cycles
    // -----------------------------------------------------------------------
    // The address settles one cycle before the select, so the monitor
    // switches break before make. The select drops one cycle after the end
    // of the strobe, because the switch's turn-off charge would otherwise
    // fall inside the reading.

    localparam int SELECT_ON   = 1;
    localparam int MEASURE_ON  = SELECT_ON + SETTLE_CYCLES;
    localparam int MEASURE_OFF = MEASURE_ON + MEASURE_CYCLES;
    localparam int SELECT_OFF  = MEASURE_OFF + 1;
    localparam int STEP_CYCLES = SELECT_OFF + 1;

    localparam int LONGEST = (POWER_UP_CYCLES > STEP_CYCLES)
                           ? ((POWER_UP_CYCLES > SLOT_CYCLES) ? POWER_UP_CYCLES : SLOT_CYCLES)
                           : ((STEP_CYCLES > SLOT_CYCLES) ? STEP_CYCLES : SLOT_CYCLES);
    localparam int WIDTH   = $clog2(LONGEST + 1);

    typedef enum logic [2:0] {
        POWER_UP,
        WAITING,
        PROGRAMMING,
        CONVEYOR_ON,
        MONITORING,
        FINISHED
    } phase_t;

    phase_t             phase;
    logic [WIDTH-1:0]   count;
    logic [3:0]         index;
    logic               started;

    // -----------------------------------------------------------------------
    // Phase, row and cycle counters
    // -----------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase   <= POWER_UP;
            count   <= '0;
            index   <= '0;
            started <= 1'b0;
        end else begin
            if (start)
                started <= 1'b1;

            case (phase)
                POWER_UP:
                    if (count == WIDTH'(POWER_UP_CYCLES - 1)) begin
                        phase <= WAITING;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end

                WAITING:
                    if (started || start)
                        phase <= PROGRAMMING;

                PROGRAMMING:
                    if (count == WIDTH'(SLOT_CYCLES - 1)) begin
                        count <= '0;
                        index <= index + 1'b1;
                        if (index == 4'd15)
                            phase <= CONVEYOR_ON;
                    end else begin
                        count <= count + 1'b1;
                    end

                CONVEYOR_ON:
                    phase <= MONITORING;

                MONITORING:
                    if (count == WIDTH'(STEP_CYCLES - 1)) begin
                        count <= '0;
                        index <= index + 1'b1;
                        if (index == 4'd15)
                            phase <= FINISHED;
                    end else begin
                        count <= count + 1'b1;
                    end

                default: ;
            endcase
        end
    end

    // -----------------------------------------------------------------------
    // Registered outputs
    // -----------------------------------------------------------------------
    // Every output is decoded from the counters before the edge, so all of
    // them lag the counters by exactly one cycle and none can glitch.

    wire programming = (phase == PROGRAMMING);
    wire monitoring  = (phase == MONITORING);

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
            mon_row     <= '0;
            mon_sel     <= 1'b0;
            measure     <= 1'b0;
            done        <= 1'b0;
        end else begin
            if (programming) begin
                row  <= index;
                code <= codes[6*index +: 6];
            end

            pre         <= !(programming && count >= WIDTH'(PRE_OFF) && count < WIDTH'(COLUMN_OFF));
            pwm         <= programming && count >= WIDTH'(PWM_ON) && count < WIDTH'(PWM_OFF);
            prog_gate_b <= !(programming && count >= WIDTH'(PROGRAM_ON) && count < WIDTH'(GATE_OFF));
            prog_dummy  <= programming && count >= WIDTH'(DUMMY_OFF) && count < WIDTH'(DUMMY_ON);
            prog_col_b  <= !(programming && count >= WIDTH'(PROGRAM_ON) && count < WIDTH'(COLUMN_OFF));
            write       <= programming && ((count >= WIDTH'(DARK_WRITE_ON) && count < WIDTH'(DARK_WRITE_OFF))
                                        || (count >= WIDTH'(BIT_WRITE_ON) && count < WIDTH'(BIT_WRITE_OFF)));

            test        <= (phase == CONVEYOR_ON) || monitoring;
            if (monitoring)
                mon_row <= index;
            mon_sel     <= monitoring && count >= WIDTH'(SELECT_ON) && count < WIDTH'(SELECT_OFF);
            measure     <= monitoring && count >= WIDTH'(MEASURE_ON) && count < WIDTH'(MEASURE_OFF);
            done        <= (phase == FINISHED);
        end
    end

endmodule
