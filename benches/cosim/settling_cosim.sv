// =============================================================================
// settling_cosim.sv: controller and duty step of the settling run
// =============================================================================

`timescale 1ns / 1ps

module settling_cosim #(
    parameter int RESET_CODE_S  = 0,
    parameter int RESET_RANGE   = 3,
    parameter int RESET_TRIM_I  = 8,
    parameter int RESET_TRIM_Q  = 8,
    parameter int RESET_TRIM_IB = 8,
    parameter int RESET_TRIM_QB = 8,
    parameter int PRESET_VALID  = 1,
    parameter int MONITOR_SEL   = 5,
    parameter int HOLD_CYCLES   = 8,
    parameter int SETTLE_LOW    = 0,
    parameter int SETTLE_HIGH   = 127,
    parameter int SETTLE_CYCLES = 10,
    parameter int START_LIMIT   = 40,
    parameter int RUN_LIMIT     = 80
) (
    input  logic [3:0]  din,
    output logic [7:0]  dout_high,
    output logic [31:0] dout_low,
    output logic [1:0]  trigger
);

    azuq_cosim #(
        .RESET_CODE_S  (RESET_CODE_S),
        .RESET_RANGE   (RESET_RANGE),
        .RESET_TRIM_I  (RESET_TRIM_I),
        .RESET_TRIM_Q  (RESET_TRIM_Q),
        .RESET_TRIM_IB (RESET_TRIM_IB),
        .RESET_TRIM_QB (RESET_TRIM_QB),
        .PRESET_VALID  (PRESET_VALID)
    ) controller (
        .din       (din),
        .dout_high (dout_high),
        .dout_low  (dout_low)
    );

    duty_step #(
        .MONITOR_SEL   (MONITOR_SEL),
        .HOLD_CYCLES   (HOLD_CYCLES),
        .SETTLE_LOW    (SETTLE_LOW),
        .SETTLE_HIGH   (SETTLE_HIGH),
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .START_LIMIT   (START_LIMIT),
        .RUN_LIMIT     (RUN_LIMIT)
    ) stepper (
        .upd_clk   (din[1]),
        .rst_n     (din[2]),
        .locked    (controller.locked),
        .fast_gear (controller.fast_gear),
        .sel       (controller.sel),
        .swap      (controller.swap),
        .code      (controller.code),
        .step      (trigger[1]),
        .done      (trigger[0])
    );

endmodule

// Raises step on the update edge that closes a frame whose every state was
// locked in the slow gear, and whose last pair was the second half (swap) of
// the monitor pair that MONITOR_SEL names. Each edge sees the state that the
// previous edge left. Raises done once the code has stayed inside
// SETTLE_LOW..SETTLE_HIGH (s + 64) for SETTLE_CYCLES states after the step,
// or when either edge limit runs out.
module duty_step #(
    parameter int MONITOR_SEL   = 5,
    parameter int HOLD_CYCLES   = 8,
    parameter int SETTLE_LOW    = 0,
    parameter int SETTLE_HIGH   = 127,
    parameter int SETTLE_CYCLES = 10,
    parameter int START_LIMIT   = 40,
    parameter int RUN_LIMIT     = 80
) (
    input  logic       upd_clk,
    input  logic       rst_n,
    input  logic       locked,
    input  logic       fast_gear,
    input  logic [2:0] sel,
    input  logic       swap,
    input  logic [6:0] code,
    output logic       step,
    output logic       done
);

    int offset;
    int held;
    int edges;
    int after;
    int in_band;

    logic tracking;
    logic frame_end;
    logic settled;

    assign offset    = code[6] ? 64 + int'(code[5:0]) : 64 - int'(code[5:0]);
    assign tracking  = locked && !fast_gear;
    assign frame_end = sel == 3'(MONITOR_SEL) && swap;
    assign settled   = offset >= SETTLE_LOW && offset <= SETTLE_HIGH;

    always_ff @(posedge upd_clk or negedge rst_n) begin
        if (!rst_n) begin
            step    <= 1'b0;
            done    <= 1'b0;
            held    <= 0;
            edges   <= 0;
            after   <= 0;
            in_band <= 0;
        end else if (!step) begin
            edges <= edges + 1;
            held  <= tracking ? held + 1 : 0;
            if (tracking && held + 1 >= HOLD_CYCLES && frame_end)
                step <= 1'b1;
            if (edges + 1 >= START_LIMIT)
                done <= 1'b1;
        end else begin
            after   <= after + 1;
            in_band <= settled ? in_band + 1 : 0;
            if ((settled && in_band + 1 >= SETTLE_CYCLES) || after + 1 >= RUN_LIMIT)
                done <= 1'b1;
        end
    end

endmodule
