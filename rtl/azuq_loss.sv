// =============================================================================
// azuq_loss.sv: loss of input, park and frequency count
// =============================================================================

module azuq_loss #(
    parameter int IDLE_LIMIT = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  gray_async,
    input  logic        token_async,
    output logic        park,
    output logic        loss,
    output logic        sticky,
    output logic        loss_toggle,
    output logic [8:0]  freq_count
);

    // -------------------------------------------------------------------------
    // Update-clock activity
    // -------------------------------------------------------------------------

    logic [1:0] gray_now;
    logic [1:0] gray_last;
    logic       token;

    azuq_sync #(.WIDTH(2)) gray_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (gray_async),
        .q     (gray_now)
    );

    azuq_sync #(.WIDTH(1)) token_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (token_async),
        .q     (token)
    );

    logic       changed;
    logic [2:0] idle_count;
    logic [2:0] idle_next;
    logic [1:0] change_count;
    logic       active;
    logic       active_next;
    logic       seen;

    assign changed   = gray_now != gray_last;
    assign idle_next = changed ? 3'd0
                     : (idle_count == 3'(IDLE_LIMIT)) ? idle_count : idle_count + 3'd1;

    // Arm only after two changes, so a single stray count after reset or
    // during a runt cannot release park. After a loss arm on the third, so
    // the update domain has run the three edges that take in the loss toggle
    // and sees every loss before another one can be declared.
    always_comb begin
        active_next = active;
        if (idle_next == 3'(IDLE_LIMIT))
            active_next = 1'b0;
        else if (changed && change_count == (seen ? 2'd2 : 2'd1))
            active_next = 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_last    <= 2'd0;
            idle_count   <= 3'd0;
            change_count <= 2'd0;
            active       <= 1'b0;
            seen         <= 1'b0;
        end else begin
            gray_last  <= gray_now;
            idle_count <= idle_next;
            active     <= active_next;

            if (idle_next == 3'(IDLE_LIMIT))
                change_count <= 2'd0;
            else if (changed && change_count != 2'd2)
                change_count <= change_count + 2'd1;

            if (active_next)
                seen <= 1'b1;
        end
    end

    assign park = ~active;
    assign loss = seen & ~active;

    // -------------------------------------------------------------------------
    // Sticky enable block
    // -------------------------------------------------------------------------

    // The update domain turns the token away from the loss toggle when it
    // takes a loss, and returns it to the toggle once lock has been seen low
    // and then high after that loss. The sticky bit clears only on a token
    // that has differed from the toggle since the latest loss and now equals
    // it, so neither a stale token nor a lock taken before the update domain
    // saw the latest loss reopens the gates.
    logic token_differed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sticky         <= 1'b0;
            loss_toggle    <= 1'b0;
            token_differed <= 1'b0;
        end else if (active && !active_next) begin
            sticky         <= 1'b1;
            loss_toggle    <= ~loss_toggle;
            token_differed <= 1'b0;
        end else begin
            if (token != loss_toggle)
                token_differed <= 1'b1;
            if (active && token_differed && token == loss_toggle)
                sticky <= 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Frequency count over 128 reference cycles
    // -------------------------------------------------------------------------

    logic [1:0] binary_now;
    logic [1:0] binary_last;
    logic [1:0] advance;
    logic [6:0] window;
    logic [8:0] accumulator;

    assign binary_now  = {gray_now[1], gray_now[1] ^ gray_now[0]};
    assign binary_last = {gray_last[1], gray_last[1] ^ gray_last[0]};
    assign advance     = binary_now - binary_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window      <= 7'd0;
            accumulator <= 9'd0;
            freq_count  <= 9'd0;
        end else begin
            window <= window + 7'd1;
            if (window == 7'd127) begin
                freq_count  <= accumulator + 9'(advance);
                accumulator <= 9'd0;
            end else begin
                accumulator <= accumulator + 9'(advance);
            end
        end
    end

endmodule
