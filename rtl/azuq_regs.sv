// =============================================================================
// azuq_regs.sv: register block on the reference clock
// =============================================================================

module azuq_regs #(
    parameter logic [6:0]  RESET_CODE_S      = 7'd0,
    parameter logic [1:0]  RESET_RANGE       = 2'd3,
    parameter logic [15:0] RESET_TRIM        = 16'h8888,
    parameter bit          PRESET_VALID      = 1'b0,
    parameter logic [1:0]  FORCE_GEAR        = 2'd0,
    parameter logic [3:0]  SETTLE            = 4'd4,
    parameter logic [3:0]  RESET_ENABLE_MASK = 4'hf
) (
    input  logic        clk,
    input  logic        rst_n,

    // Bus
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,

    // Control and presets
    output logic        cal_request,
    output logic        preset_valid,
    output logic [1:0]  gear_force,
    output logic        gate_enable,
    output logic [3:0]  settle,
    output logic [3:0]  enable_mask,
    output logic [6:0]  preset_s,
    output logic [1:0]  preset_range,
    output logic [15:0] preset_trim,

    // Status, already in this clock domain
    input  logic        locked,
    input  logic        loss,
    input  logic        cal_fail,
    input  logic        cal_done,
    input  logic        fast_gear,
    input  logic        cal_valid,
    input  logic        park,
    input  logic        sticky,
    input  logic        monitor_toggle,
    input  logic [8:0]  freq_count,
    input  logic [24:0] live
);

    // -------------------------------------------------------------------------
    // Address map
    // -------------------------------------------------------------------------

    localparam logic [5:0] ADDR_CONTROL      = 6'h00;
    localparam logic [5:0] ADDR_PRESET_S     = 6'h01;
    localparam logic [5:0] ADDR_PRESET_RANGE = 6'h02;
    localparam logic [5:0] ADDR_PRESET_TRIM  = 6'h03;
    localparam logic [5:0] ADDR_STATUS       = 6'h04;
    localparam logic [5:0] ADDR_FREQUENCY    = 6'h05;
    localparam logic [5:0] ADDR_LIVE_CODE    = 6'h06;
    localparam logic [5:0] ADDR_LIVE_TRIM    = 6'h07;

    logic write;
    assign write  = psel & penable & pwrite;
    assign pready = 1'b1;

    // -------------------------------------------------------------------------
    // Writable registers
    // -------------------------------------------------------------------------

    logic monitor_flag;
    logic monitor_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_request  <= 1'b0;
            preset_valid <= PRESET_VALID;
            gear_force   <= FORCE_GEAR;
            gate_enable  <= 1'b0;
            settle       <= SETTLE;
            enable_mask  <= RESET_ENABLE_MASK;
            preset_s     <= RESET_CODE_S;
            preset_range <= RESET_RANGE;
            preset_trim  <= RESET_TRIM;
            monitor_flag <= 1'b0;
            monitor_seen <= 1'b0;
        end else begin
            monitor_seen <= monitor_toggle;
            if (monitor_toggle != monitor_seen)
                monitor_flag <= 1'b1;

            if (write) begin
                case (paddr)
                    ADDR_CONTROL: begin
                        if (pwdata[0])
                            cal_request <= ~cal_request;
                        preset_valid <= pwdata[1];
                        gear_force   <= pwdata[3:2];
                        gate_enable  <= pwdata[4];
                        settle       <= pwdata[11:8];
                        enable_mask  <= pwdata[15:12];
                    end
                    ADDR_PRESET_S:     preset_s     <= pwdata[6:0];
                    ADDR_PRESET_RANGE: preset_range <= pwdata[1:0];
                    ADDR_PRESET_TRIM:  preset_trim  <= pwdata;
                    ADDR_STATUS: begin
                        if (pwdata[5])
                            monitor_flag <= 1'b0;
                    end
                    default: ;
                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Live codes
    // -------------------------------------------------------------------------

    // A synchronised multi-bit value is taken only after two equal samples,
    // so a read never returns a code torn across an update edge.
    logic [24:0] live_last;
    logic [24:0] live_held;
    logic [6:0]  live_s;
    logic [1:0]  live_range;
    logic [15:0] live_trim;

    assign {live_trim, live_range, live_s} = live_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            live_last <= 25'd0;
            live_held <= 25'd0;
        end else begin
            live_last <= live;
            if (live == live_last)
                live_held <= live;
        end
    end

    // -------------------------------------------------------------------------
    // Read data
    // -------------------------------------------------------------------------

    always_comb begin
        case (paddr)
            ADDR_CONTROL:      prdata = {enable_mask, settle, 3'd0, gate_enable, gear_force, preset_valid, 1'b0};
            ADDR_PRESET_S:     prdata = {9'd0, preset_s};
            ADDR_PRESET_RANGE: prdata = {14'd0, preset_range};
            ADDR_PRESET_TRIM:  prdata = preset_trim;
            ADDR_STATUS:       prdata = {7'd0, sticky, cal_valid, park, monitor_flag, fast_gear,
                                         cal_done, cal_fail, loss, locked};
            ADDR_FREQUENCY:    prdata = {7'd0, freq_count};
            ADDR_LIVE_CODE:    prdata = {6'd0, live_range, 1'b0, live_s};
            ADDR_LIVE_TRIM:    prdata = live_trim;
            default:           prdata = 16'd0;
        endcase
    end

endmodule
