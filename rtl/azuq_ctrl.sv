// =============================================================================
// azuq_ctrl.sv: AZUQ quadrature and duty controller
// =============================================================================

module azuq_ctrl #(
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
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        upd_clk,
    input  logic        cmp,

    // Analog controls
    output logic [6:0]  code,
    output logic [1:0]  range,
    output logic [3:0]  trim_i,
    output logic [3:0]  trim_q,
    output logic [3:0]  trim_ib,
    output logic [3:0]  trim_qb,
    output logic [3:0]  en,
    output logic        park,
    output logic [2:0]  sel,
    output logic        swap,

    // Status
    output logic        locked,
    output logic        loss,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        fast_gear,

    // Register bus on ref_clk
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready
);

    // -------------------------------------------------------------------------
    // Reset values
    // -------------------------------------------------------------------------

    localparam logic [6:0]  RESET_S    = 7'(RESET_CODE_S < -63 ? -63 : RESET_CODE_S > 63 ? 63 : RESET_CODE_S);
    localparam logic [15:0] RESET_TRIM = {4'(RESET_TRIM_QB), 4'(RESET_TRIM_IB), 4'(RESET_TRIM_Q), 4'(RESET_TRIM_I)};
    localparam logic        PRESET     = PRESET_VALID != 0;

    // -------------------------------------------------------------------------
    // Resets
    // -------------------------------------------------------------------------

    logic ref_rst_n;
    logic upd_rst_n;

    azuq_reset_sync ref_reset (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_n_sync (ref_rst_n)
    );

    azuq_reset_sync upd_reset (
        .clk        (upd_clk),
        .rst_n      (rst_n),
        .rst_n_sync (upd_rst_n)
    );

    // -------------------------------------------------------------------------
    // Reference domain
    // -------------------------------------------------------------------------

    logic [1:0]  gray;
    logic        token;
    logic        sticky;
    logic        loss_toggle;
    logic [8:0]  freq_count;

    azuq_loss loss_detector (
        .clk         (ref_clk),
        .rst_n       (ref_rst_n),
        .gray_async  (gray),
        .token_async (token),
        .park        (park),
        .loss        (loss),
        .sticky      (sticky),
        .loss_toggle (loss_toggle),
        .freq_count  (freq_count)
    );

    // The count is trusted once the update clock has been active for 256
    // reference cycles, because a window that began before the clock started
    // reads low and would pass a range that is too fine.
    logic [8:0]  active_age;
    logic        freq_valid;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            active_age <= 9'd0;
        else if (park)
            active_age <= 9'd0;
        else if (!active_age[8])
            active_age <= active_age + 9'd1;
    end

    assign freq_valid = active_age[8];

    logic        cal_request;
    logic        preset_valid;
    logic [1:0]  gear_force;
    logic        gate_enable;
    logic [3:0]  settle;
    logic [3:0]  enable_mask;
    logic [6:0]  preset_s;
    logic [1:0]  preset_range;
    logic [15:0] preset_trim;

    logic [6:0]  s;
    logic [15:0] trim;
    logic        cal_valid;
    logic        gate_auto;
    logic        gate_shut;
    logic        monitor_toggle;

    logic [5:0]  status_ref;
    logic [24:0] live_ref;

    azuq_sync #(.WIDTH(6)) status_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     ({monitor_toggle, cal_valid, fast_gear, cal_done, cal_fail, locked}),
        .q     (status_ref)
    );

    azuq_sync #(.WIDTH(25)) live_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     ({trim, range, s}),
        .q     (live_ref)
    );

    azuq_regs #(
        .RESET_CODE_S      (RESET_S),
        .RESET_RANGE       (2'(RESET_RANGE)),
        .RESET_TRIM        (RESET_TRIM),
        .PRESET_VALID      (PRESET),
        .FORCE_GEAR        (2'(FORCE_GEAR)),
        .SETTLE            (4'(SETTLE)),
        .RESET_ENABLE_MASK (4'(RESET_ENABLE_MASK))
    ) registers (
        .clk            (ref_clk),
        .rst_n          (ref_rst_n),
        .psel           (psel),
        .penable        (penable),
        .pwrite         (pwrite),
        .paddr          (paddr),
        .pwdata         (pwdata),
        .prdata         (prdata),
        .pready         (pready),
        .cal_request    (cal_request),
        .preset_valid   (preset_valid),
        .gear_force     (gear_force),
        .gate_enable    (gate_enable),
        .settle         (settle),
        .enable_mask    (enable_mask),
        .preset_s       (preset_s),
        .preset_range   (preset_range),
        .preset_trim    (preset_trim),
        .locked         (status_ref[0]),
        .loss           (loss),
        .cal_fail       (status_ref[1]),
        .cal_done       (status_ref[2]),
        .fast_gear      (status_ref[3]),
        .cal_valid      (status_ref[4]),
        .park           (park),
        .sticky         (sticky),
        .monitor_toggle (status_ref[5]),
        .freq_count     (freq_count),
        .live           (live_ref)
    );

    // -------------------------------------------------------------------------
    // Update domain
    // -------------------------------------------------------------------------

    // Presets cross without synchronisers. Software writes them before it
    // raises preset_valid, and the sequencer reads them only on that edge.
    logic        cal_request_upd;
    logic        preset_valid_upd;
    logic        loss_toggle_upd;
    logic [1:0]  gear_upd;
    logic [3:0]  settle_upd;

    azuq_sync #(
        .WIDTH       (3),
        .RESET_VALUE ({1'b0, PRESET, 1'b0})
    ) control_sync (
        .clk   (upd_clk),
        .rst_n (upd_rst_n),
        .d     ({cal_request, preset_valid, loss_toggle}),
        .q     ({cal_request_upd, preset_valid_upd, loss_toggle_upd})
    );

    // Settle and the forced gear cross whole by handshake, so the sequencer
    // never sees a mix of two writes.
    azuq_bus_sync #(
        .WIDTH       (6),
        .RESET_VALUE ({2'(FORCE_GEAR), 4'(SETTLE)})
    ) settings_sync (
        .source_clk   (ref_clk),
        .source_rst_n (ref_rst_n),
        .d            ({gear_force, settle}),
        .target_clk   (upd_clk),
        .target_rst_n (upd_rst_n),
        .q            ({gear_upd, settle_upd})
    );

    // The count changes once per 128 reference cycles, and the sequencer takes
    // it only after two equal samples.
    logic [9:0]  freq_upd;

    azuq_sync #(.WIDTH(10)) freq_sync (
        .clk   (upd_clk),
        .rst_n (upd_rst_n),
        .d     ({freq_valid, freq_count}),
        .q     (freq_upd)
    );

    azuq_seq #(
        .RESET_CODE_S (RESET_S),
        .RESET_RANGE  (2'(RESET_RANGE)),
        .RESET_TRIM   (RESET_TRIM),
        .PRESET_VALID (PRESET),
        .FORCE_GEAR   (2'(FORCE_GEAR))
    ) sequencer (
        .clk            (upd_clk),
        .rst_n          (upd_rst_n),
        .cmp            (cmp),
        .settle         (settle_upd),
        .gear_force     (gear_upd),
        .cal_request    (cal_request_upd),
        .preset_valid   (preset_valid_upd),
        .preset_s       (preset_s),
        .preset_range   (preset_range),
        .preset_trim    (preset_trim),
        .loss_toggle    (loss_toggle_upd),
        .freq_valid     (freq_upd[9]),
        .freq_count     (freq_upd[8:0]),
        .s              (s),
        .range          (range),
        .trim           (trim),
        .sel            (sel),
        .swap           (swap),
        .locked         (locked),
        .cal_done       (cal_done),
        .cal_fail       (cal_fail),
        .cal_valid      (cal_valid),
        .fast_gear      (fast_gear),
        .gate_auto      (gate_auto),
        .gate_shut      (gate_shut),
        .token          (token),
        .monitor_toggle (monitor_toggle),
        .gray           (gray)
    );

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    logic gate_meta;
    logic gate_auto_ref;
    logic shut_meta;
    logic gate_shut_ref;
    logic en_clear_n;

    // The second stage of these synchronisers takes the falling edge, so the
    // gates open or shut within two reference cycles of the update domain.
    // Half a cycle is still ample resolution time.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gate_meta <= 1'b0;
            shut_meta <= 1'b1;
        end else begin
            gate_meta <= gate_auto;
            shut_meta <= gate_shut;
        end
    end

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gate_auto_ref <= 1'b0;
            gate_shut_ref <= 1'b1;
        end else begin
            gate_auto_ref <= gate_meta;
            gate_shut_ref <= shut_meta;
        end
    end

    // Sticky clears the enables asynchronously, so they fall at the reference
    // edge that raises park, with the update clock stopped or not. An enable
    // that rises at that same edge leaves a runt, which the retimer cannot
    // take because its input clock has stopped.
    assign en_clear_n = ref_rst_n & ~sticky;

    always_ff @(posedge ref_clk or negedge en_clear_n) begin
        if (!en_clear_n)
            en <= 4'd0;
        else
            en <= (!gate_shut_ref && (gate_auto_ref || gate_enable)) ? enable_mask : 4'd0;
    end

    logic s_positive;

    assign s_positive = !s[6] && s != 7'd0;
    assign code       = s_positive ? {1'b1, s[5:0]} : {1'b0, 6'(-s)};

    assign trim_i     = trim[3:0];
    assign trim_q     = trim[7:4];
    assign trim_ib    = trim[11:8];
    assign trim_qb    = trim[15:12];

endmodule
