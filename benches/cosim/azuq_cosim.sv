// =============================================================================
// azuq_cosim.sv: azuq_ctrl wrapper for ngspice d_cosim
// =============================================================================

`timescale 1ns / 1ps

module azuq_cosim #(
    parameter int RESET_CODE_S      = 0,
    parameter int RESET_RANGE       = 3,
    parameter int RESET_TRIM_I      = 8,
    parameter int RESET_TRIM_Q      = 8,
    parameter int RESET_TRIM_IB     = 8,
    parameter int RESET_TRIM_QB     = 8,
    parameter int PRESET_VALID      = 0,
    parameter int FORCE_GEAR        = 0,
    parameter int SETTLE            = 4,
    parameter int RESET_ENABLE_MASK = 15
) (
    input  logic [3:0]  din,
    output logic [7:0]  dout_high,
    output logic [31:0] dout_low
);

    // -------------------------------------------------------------------------
    // Output vector
    // -------------------------------------------------------------------------

    // The 40 outputs are split at bit 32 because the d_cosim shim tests each
    // bit with an int shift, which wraps on a 64-bit port. Verilator lists the
    // 8-bit port before the 32-bit one, so the netlist still sees one vector
    // with bit 39 on its first node.
    logic [39:0] dout;

    assign dout_high = dout[39:32];
    assign dout_low  = dout[31:0];

    logic [6:0] code;
    logic [1:0] range;
    logic [3:0] trim_i;
    logic [3:0] trim_q;
    logic [3:0] trim_ib;
    logic [3:0] trim_qb;
    logic [3:0] en;
    logic       park;
    logic [2:0] sel;
    logic       swap;
    logic       locked;
    logic       loss;
    logic       cal_done;
    logic       cal_fail;
    logic       fast_gear;

    // Bit 0 is a spare, tied low
    assign dout = {code, range, trim_i, trim_q, trim_ib, trim_qb, en, park, sel, swap,
                   locked, loss, cal_done, cal_fail, fast_gear, 1'b0};

    // -------------------------------------------------------------------------
    // Controller with its bus idle
    // -------------------------------------------------------------------------

    logic [15:0] prdata;
    logic        pready;

    azuq_ctrl #(
        .RESET_CODE_S      (RESET_CODE_S),
        .RESET_RANGE       (RESET_RANGE),
        .RESET_TRIM_I      (RESET_TRIM_I),
        .RESET_TRIM_Q      (RESET_TRIM_Q),
        .RESET_TRIM_IB     (RESET_TRIM_IB),
        .RESET_TRIM_QB     (RESET_TRIM_QB),
        .PRESET_VALID      (PRESET_VALID),
        .FORCE_GEAR        (FORCE_GEAR),
        .SETTLE            (SETTLE),
        .RESET_ENABLE_MASK (RESET_ENABLE_MASK)
    ) controller (
        .ref_clk   (din[3]),
        .rst_n     (din[2]),
        .upd_clk   (din[1]),
        .cmp       (din[0]),
        .code      (code),
        .range     (range),
        .trim_i    (trim_i),
        .trim_q    (trim_q),
        .trim_ib   (trim_ib),
        .trim_qb   (trim_qb),
        .en        (en),
        .park      (park),
        .sel       (sel),
        .swap      (swap),
        .locked    (locked),
        .loss      (loss),
        .cal_done  (cal_done),
        .cal_fail  (cal_fail),
        .fast_gear (fast_gear),
        .psel      (1'b0),
        .penable   (1'b0),
        .pwrite    (1'b0),
        .paddr     (6'd0),
        .pwdata    (16'd0),
        .prdata    (prdata),
        .pready    (pready)
    );

    logic unused;
    assign unused = ^{prdata, pready};

endmodule
