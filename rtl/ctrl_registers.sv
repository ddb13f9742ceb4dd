// Register block

module ctrl_registers #(
    parameter logic [3:0] INT_RESET = 4'd9,
    parameter logic [3:0] FRAC_RESET = 4'd10,
    parameter logic [3:0] BAND_RESET = 4'd8,
    parameter logic [3:0] PUMP_RESET = 4'd4
) (
    input  logic       clk,
    input  logic       reset_n,

    // Register port
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    // Calibration results, written in auto mode
    input  logic       cal_band_we,
    input  logic [3:0] cal_band,
    input  logic       cal_code_we,
    input  logic [3:0] cal_code,

    // Status
    input  logic       lock,
    input  logic       cal_done,
    input  logic       cal_failed,
    input  logic       band_end,

    // Register values
    output logic [3:0] int_value,
    output logic [3:0] frac_value,
    output logic [3:0] band,
    output logic [3:0] code,
    output logic       mode_run,
    output logic       mode_auto,
    output logic       mode_standby,
    output logic       int_written
);

    localparam logic [2:0] ADDR_INT = 3'd0;
    localparam logic [2:0] ADDR_FRAC = 3'd1;
    localparam logic [2:0] ADDR_BAND = 3'd2;
    localparam logic [2:0] ADDR_PUMP = 3'd3;
    localparam logic [2:0] ADDR_MODE = 3'd4;
    localparam logic [2:0] ADDR_STATUS = 3'd5;

    // Accept only legal values; a refused write keeps the old value
    logic int_ok, frac_ok, band_ok, pump_ok, mode_ok;

    assign int_ok = we && addr == ADDR_INT && wdata >= 8'd6 && wdata <= 8'd12;
    assign frac_ok = we && addr == ADDR_FRAC && wdata[7:4] == 4'd0;
    assign band_ok = we && addr == ADDR_BAND && wdata[7:4] == 4'd0 && !mode_auto;
    assign pump_ok = we && addr == ADDR_PUMP && wdata[7:4] == 4'd0 && !mode_auto;
    assign mode_ok = we && addr == ADDR_MODE && wdata[7:3] == 5'd0;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            int_value <= INT_RESET;
            frac_value <= FRAC_RESET;
            band <= BAND_RESET;
            code <= PUMP_RESET;
            mode_run <= 1'b0;
            mode_auto <= 1'b0;
            mode_standby <= 1'b0;
            int_written <= 1'b0;
        end else begin
            int_written <= int_ok;
            if (int_ok) int_value <= wdata[3:0];
            if (frac_ok) frac_value <= wdata[3:0];
            if (mode_ok) begin
                mode_run <= wdata[0];
                mode_auto <= wdata[1];
                mode_standby <= wdata[2];
            end

            // Calibration takes precedence over a manual write in the same cycle
            if (cal_band_we) band <= cal_band;
            else if (band_ok) band <= wdata[3:0];
            if (cal_code_we) code <= cal_code;
            else if (pump_ok) code <= wdata[3:0];
        end
    end

    // Read back
    always_comb begin
        case (addr)
            ADDR_INT: rdata = {4'd0, int_value};
            ADDR_FRAC: rdata = {4'd0, frac_value};
            ADDR_BAND: rdata = {4'd0, band};
            ADDR_PUMP: rdata = {4'd0, code};
            ADDR_MODE: rdata = {5'd0, mode_standby, mode_auto, mode_run};
            ADDR_STATUS: rdata = {4'd0, band_end, cal_failed, cal_done, lock};
            default: rdata = 8'd0;
        endcase
    end

endmodule
