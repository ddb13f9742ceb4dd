// Start-up, calibration and standby sequencer

module ctrl_sequencer #(
    parameter int START_CYCLES = 768,
    parameter int PARK_CYCLES = 256,
    parameter int MID_PARK_CYCLES = 768,
    // The loop pulls in for about half a microsecond after the ladder lets go, and a lock
    // declared inside that can drop again, so lock detection waits this long after a calibration
    parameter int LOCK_SETTLE_CYCLES = 256
) (
    input  logic       clk,
    input  logic       reset_n,

    // Mode and requests
    input  logic       mode_run,
    input  logic       mode_auto,
    input  logic       mode_standby,
    input  logic       standby,
    input  logic       int_written,

    // Band search and gain trim
    output logic       search_enable,
    output logic       search_start,
    input  logic       search_done,
    input  logic       search_at_end,
    output logic       trim_enable,
    output logic       trim_start,
    input  logic       trim_done,
    input  logic       trim_fail,
    input  logic [1:0] trim_force,
    input  logic [1:0] park_tap,

    // Core controls
    output logic       run,
    output logic       restart,
    output logic       hold,
    output logic [1:0] force_tap,
    output logic       lock_enable,

    // Status
    output logic       cal_done,
    output logic       cal_failed,
    output logic       band_end
);

    localparam logic [1:0] TAP_OFF = 2'd0;
    localparam logic [1:0] TAP_MID = 2'd2;

    typedef enum logic [3:0] {
        OFF,
        START,
        SEARCH,
        TRIM,
        PARK,
        CLOSED,
        ENTER,
        STANDBY,
        FAILED
    } state_t;

    state_t state;
    logic standby_sync, standby_on;
    logic calibrate, retune, recalibrate;
    logic settling;
    logic [9:0] wait_count;
    logic hold_request;
    logic run_next, restart_next, hold_next;
    logic [1:0] force_next;

    ctrl_sync standby_synchroniser (.clk(clk), .reset_n(reset_n), .d(standby), .q(standby_sync));

    assign standby_on = standby_sync && mode_standby;
    assign recalibrate = int_written && mode_auto;

    // Only one of band search and gain trim runs at a time
    assign search_enable = state == SEARCH;
    assign trim_enable = state == TRIM;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= OFF;
            calibrate <= 1'b0;
            retune <= 1'b0;
            wait_count <= '0;
            search_start <= 1'b0;
            trim_start <= 1'b0;
            cal_done <= 1'b0;
            cal_failed <= 1'b0;
            band_end <= 1'b0;
            settling <= 1'b0;
        end else begin
            search_start <= 1'b0;
            trim_start <= 1'b0;
            wait_count <= wait_count + 1'b1;
            if (state != CLOSED || wait_count == 10'(LOCK_SETTLE_CYCLES - 1)) settling <= 1'b0;
            if (!mode_run) begin
                state <= OFF;
            end else begin
                case (state)
                    OFF: begin
                        calibrate <= mode_auto;
                        retune <= 1'b0;
                        cal_done <= 1'b0;
                        cal_failed <= 1'b0;
                        band_end <= 1'b0;
                        wait_count <= '0;
                        state <= START;
                    end
                    START, SEARCH, TRIM, PARK, FAILED: begin
                        // A new INT in auto mode starts the calibration again
                        if (recalibrate) begin
                            calibrate <= 1'b1;
                            cal_done <= 1'b0;
                            cal_failed <= 1'b0;
                            band_end <= 1'b0;
                            wait_count <= '0;
                            state <= START;
                        end else begin
                            case (state)
                                START: begin
                                    if (wait_count == 10'(START_CYCLES - 1)) begin
                                        if (calibrate) begin
                                            search_start <= 1'b1;
                                            state <= SEARCH;
                                        end else begin
                                            state <= CLOSED;
                                        end
                                    end
                                end
                                SEARCH: begin
                                    if (search_done) begin
                                        band_end <= search_at_end;
                                        trim_start <= 1'b1;
                                        state <= TRIM;
                                    end
                                end
                                TRIM: begin
                                    if (trim_done) begin
                                        wait_count <= '0;
                                        if (trim_fail) begin
                                            cal_failed <= 1'b1;
                                            state <= FAILED;
                                        end else begin
                                            state <= PARK;
                                        end
                                    end
                                end
                                PARK: begin
                                    // A park at the middle tap moves the filter from an
                                    // outer tap, so it lasts as long as a trim settle
                                    if (wait_count == 10'((park_tap == TAP_MID ? MID_PARK_CYCLES
                                                                            : PARK_CYCLES) - 1)) begin
                                        cal_done <= 1'b1;
                                        settling <= 1'b1;
                                        wait_count <= '0;
                                        state <= CLOSED;
                                    end
                                end
                                default: ;
                            endcase
                        end
                    end
                    CLOSED: begin
                        if (recalibrate) begin
                            calibrate <= 1'b1;
                            cal_done <= 1'b0;
                            band_end <= 1'b0;
                            wait_count <= '0;
                            state <= START;
                        end else if (standby_on) begin
                            retune <= 1'b0;
                            state <= ENTER;
                        end
                    end
                    ENTER: begin
                        if (int_written) retune <= 1'b1;
                        state <= STANDBY;
                    end
                    STANDBY: begin
                        // An INT written in standby is applied at the exit, through
                        // a fresh start and, in auto mode, a fresh calibration
                        if (!standby_on) begin
                            if (retune || int_written) begin
                                calibrate <= mode_auto;
                                cal_done <= 1'b0;
                                band_end <= 1'b0;
                                wait_count <= '0;
                                state <= START;
                            end else begin
                                state <= CLOSED;
                            end
                        end else if (int_written) begin
                            retune <= 1'b1;
                        end
                    end
                    default: state <= OFF;
                endcase
            end
        end
    end

    // Decode the core controls from the state
    always_comb begin
        run_next = !(state == OFF || state == STANDBY || state == FAILED);
        restart_next = !run_next;
        hold_next = state != CLOSED;
        case (state)
            START, SEARCH: force_next = TAP_MID;
            TRIM: force_next = trim_force;
            PARK: force_next = park_tap;
            default: force_next = TAP_OFF;
        endcase
    end

    // Register the controls on the rising edge. The ring, divider and modulator are
    // released together there, and hold follows on the falling edge after, so that the
    // detector sees a rising reference edge before the first fdiv edge. At entry hold
    // rises half a cycle before the ring stops.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            run <= 1'b0;
            restart <= 1'b1;
            hold_request <= 1'b1;
            force_tap <= TAP_OFF;
            lock_enable <= 1'b0;
        end else begin
            run <= run_next;
            restart <= restart_next;
            hold_request <= hold_next;
            force_tap <= force_next;
            lock_enable <= state == CLOSED && !settling;
        end
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) hold <= 1'b1;
        else hold <= hold_request;
    end

endmodule
