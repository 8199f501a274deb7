// =============================================================================
// azuq_bus_sync.sv: multi-bit word crossing by request and acknowledge
// =============================================================================

module azuq_bus_sync #(
    parameter int                 WIDTH       = 1,
    parameter logic [WIDTH-1:0]   RESET_VALUE = '0
) (
    input  logic              source_clk,
    input  logic              source_rst_n,
    input  logic [WIDTH-1:0]  d,

    input  logic              target_clk,
    input  logic              target_rst_n,
    output logic [WIDTH-1:0]  q
);

    logic [WIDTH-1:0] held;
    logic             request;
    logic             request_seen;
    logic             acknowledge;
    logic             acknowledge_seen;

    // -------------------------------------------------------------------------
    // Source side
    // -------------------------------------------------------------------------

    azuq_sync acknowledge_sync (
        .clk   (source_clk),
        .rst_n (source_rst_n),
        .d     (acknowledge),
        .q     (acknowledge_seen)
    );

    // The held word is reloaded only once the last request has been
    // acknowledged, so it is stable for as long as the target may sample it.
    // A stopped target clock leaves the request open, and the latest d is
    // sent after it returns.
    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            held    <= RESET_VALUE;
            request <= 1'b0;
        end else if (request == acknowledge_seen && d != held) begin
            held    <= d;
            request <= ~request;
        end
    end

    // -------------------------------------------------------------------------
    // Target side
    // -------------------------------------------------------------------------

    azuq_sync request_sync (
        .clk   (target_clk),
        .rst_n (target_rst_n),
        .d     (request),
        .q     (request_seen)
    );

    // The word is taken whole at one edge, at least two target cycles after
    // it last changed, so every bit has settled.
    always_ff @(posedge target_clk or negedge target_rst_n) begin
        if (!target_rst_n) begin
            q           <= RESET_VALUE;
            acknowledge <= 1'b0;
        end else if (request_seen != acknowledge) begin
            q           <= held;
            acknowledge <= request_seen;
        end
    end

endmodule
