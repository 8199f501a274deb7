// =============================================================================
// azuq_seq.sv: calibration, tracking and lock on the update clock
// =============================================================================

module azuq_seq #(
    parameter logic [6:0]  RESET_CODE_S = 7'd0,
    parameter logic [1:0]  RESET_RANGE  = 2'd3,
    parameter logic [15:0] RESET_TRIM   = 16'h8888,
    parameter bit          PRESET_VALID = 1'b0,
    parameter logic [1:0]  FORCE_GEAR   = 2'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,

    // Settings carried from the register block
    input  logic [3:0]  settle,
    input  logic [1:0]  gear_force,
    input  logic        cal_request,
    input  logic        preset_valid,
    input  logic [6:0]  preset_s,
    input  logic [1:0]  preset_range,
    input  logic [15:0] preset_trim,
    input  logic        loss_toggle,
    input  logic        freq_valid,
    input  logic [8:0]  freq_count,

    // Analog controls, trims packed {qb, ib, q, i}
    output logic [6:0]  s,
    output logic [1:0]  range,
    output logic [15:0] trim,
    output logic [2:0]  sel,
    output logic        swap,

    // Status and handshakes
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        cal_valid,
    output logic        fast_gear,
    output logic        gate_auto,
    output logic        gate_shut,
    output logic        token,
    output logic        monitor_toggle,
    output logic [1:0]  gray
);

    // -------------------------------------------------------------------------
    // Encodings
    // -------------------------------------------------------------------------

    localparam logic [1:0] GEAR_FAST = 2'd1;
    localparam logic [1:0] GEAR_SLOW = 2'd2;

    localparam logic [2:0] SEL_QUAD  = 3'd0;
    localparam logic [2:0] SEL_I     = 3'd1;
    localparam logic [2:0] SEL_IB    = 3'd2;
    localparam logic [2:0] SEL_QB    = 3'd3;
    localparam logic [2:0] SEL_Q     = 3'd4;
    localparam logic [2:0] SEL_HIGH  = 3'd5;
    localparam logic [2:0] SEL_LOW   = 3'd6;

    localparam logic [6:0] S_MAX     = 7'b0111111;
    localparam logic [6:0] S_MIN     = 7'b1000001;
    localparam logic [4:0] VOTE_UP   = 5'b01000;
    localparam logic [4:0] VOTE_DOWN = 5'b11000;

    // The dead-zone search turns 8 codes from where it began on each side,
    // so it brackets up to 8 codes of holds from any code among them.
    localparam logic [3:0] SEARCH_SPAN = 4'd8;

    // A range reaches when its 63 codes cover 22.1 ps. The vhi and vlo
    // crossings lie 0.0576 T_out / 2 apart and T_out = 40 ns / F, so with N
    // codes between them that is N x F <= 63 x 0.0288 x 40000 / 22.1 = 3283.98.
    localparam logic [15:0] REACH_PRODUCT = 16'd3283;

    // The crossing search tries odd codes only, starting at s = +1. That saves
    // one step and still places the crossing within one code.
    localparam logic [6:0] CROSS_START = 7'd1;

    // Codes move only four update cycles after the gates are told to shut.
    // The shut reaches en within 20 ns, two reference edges and a falling
    // one, whichever way its first capture resolves. The retimer then takes
    // up to 2.8 output cycles (1.75 ns at 50 MHz), so 21.75 ns in all
    // against 40 ns at 100 MHz and 80 ns at 50 MHz.
    localparam logic [2:0] CLOSE_CYCLES = 3'd4;

    typedef enum logic [2:0] {
        CAL_TRIM,
        CAL_CHECK,
        CAL_HIGH,
        CAL_WAIT,
        CAL_LOW,
        CAL_REACH,
        CAL_ADJUST,
        TRACK
    } state_t;

    // Trim index 0..3 is I, Q, Ib, Qb. Calibration takes I, Ib, Qb against
    // vmid first and Q against the trimmed I last.
    function automatic logic [1:0] trim_of_step(input logic [1:0] step);
        case (step)
            2'd0:    trim_of_step = 2'd0;
            2'd1:    trim_of_step = 2'd2;
            2'd2:    trim_of_step = 2'd3;
            default: trim_of_step = 2'd1;
        endcase
    endfunction

    function automatic logic [2:0] sel_of_trim(input logic [1:0] index);
        case (index)
            2'd0:    sel_of_trim = SEL_I;
            2'd1:    sel_of_trim = SEL_Q;
            2'd2:    sel_of_trim = SEL_IB;
            default: sel_of_trim = SEL_QB;
        endcase
    endfunction

    function automatic logic [6:0] step_s(input logic [6:0] value, input logic up, input logic down);
        if (up && value != S_MAX)
            step_s = value + 7'd1;
        else if (down && value != S_MIN)
            step_s = value - 7'd1;
        else
            step_s = value;
    endfunction

    function automatic logic [3:0] step_trim(input logic [3:0] value, input logic up, input logic down);
        if (up && value != 4'd15)
            step_trim = value + 4'd1;
        else if (down && value != 4'd0)
            step_trim = value - 4'd1;
        else
            step_trim = value;
    endfunction

    // Offset binary u = s + 64 for the adjuster search
    function automatic logic [6:0] s_of_offset(input logic [6:0] offset);
        s_of_offset = (offset == 7'd0) ? S_MIN : offset ^ 7'h40;
    endfunction

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    state_t      state;
    logic [4:0]  slot;
    logic        first_sample;
    logic [1:0]  cal_step;
    logic [2:0]  sar_bit;
    logic [1:0]  check_target;
    logic [6:0]  high_middle;

    logic [3:0]  trim_code [4];
    logic        prev_up;
    logic        prev_down;
    logic        prev_repeat;
    logic        moved_up;
    logic        moved_down;
    logic        moved_probe;
    logic        searching;
    logic        search_up;
    logic [3:0]  search_distance;
    logic        above_found;
    logic [6:0]  hold_bottom;
    logic [6:0]  hold_top;
    logic [1:0]  frame_pair;
    logic [1:0]  frame_count;
    logic        monitor_high;
    logic [4:0]  vote_s;
    logic [4:0]  vote_trim [4];
    logic        slow_last_up;
    logic        slow_last_down;
    logic        preset_open;

    logic        cal_request_seen;
    logic        preset_valid_last;
    logic        loss_seen;
    logic        relock_due;
    logic        unlocked_seen;
    logic [2:0]  close_count;
    logic        pending_preset;

    assign trim = {trim_code[3], trim_code[2], trim_code[1], trim_code[0]};

    // -------------------------------------------------------------------------
    // Decision of a chopped pair
    // -------------------------------------------------------------------------

    logic [4:0] wait_cycles;
    logic       capture_first;
    logic       capture_second;
    logic       sample;
    logic       too_high;
    logic       too_low;

    assign wait_cycles    = (state == TRACK) ? 5'd0 : {1'b0, settle};
    assign capture_first  = slot == wait_cycles;
    assign capture_second = slot == wait_cycles + 5'd1;
    assign sample         = cmp ^ swap;
    assign too_high       = first_sample & sample;
    assign too_low        = ~first_sample & ~sample;

    // -------------------------------------------------------------------------
    // Events from the reference domain
    // -------------------------------------------------------------------------

    logic cal_event;
    logic preset_event;
    logic loss_event;
    logic closing;
    logic gates_closed;
    logic want_calibration;
    logic want_preset;
    logic hold_request;
    logic launch;
    logic start_calibration;
    logic load_preset;
    logic start_tracking;

    assign cal_event         = cal_request != cal_request_seen;
    assign preset_event      = preset_valid & ~preset_valid_last;
    assign loss_event        = loss_toggle != loss_seen;

    // A calibration or a preset moves codes, so it first shuts the gates and
    // holds every code until the shut enables have passed the retimer. Gates
    // already shut for that long need no wait. A loss during the wait starts
    // it again, because the retimer stood still with the input.
    assign closing           = close_count != 3'd0;
    assign gates_closed      = gate_shut & ~closing;
    assign want_calibration  = cal_event | (loss_event & ~preset_event & ~cal_valid & ~closing);
    assign want_preset       = ~cal_event & preset_event;
    assign hold_request      = (want_calibration | want_preset) & ~gates_closed;
    assign launch            = close_count == 3'd1 & ~hold_request & ~loss_event;
    assign start_calibration = (want_calibration & gates_closed) | (launch & ~pending_preset);
    assign load_preset       = (want_preset & gates_closed) | (launch & pending_preset);
    assign start_tracking    = load_preset
                             | (loss_event & cal_valid & ~cal_event & ~preset_event & ~closing);

    // -------------------------------------------------------------------------
    // Frequency count and reach limit
    // -------------------------------------------------------------------------

    logic [9:0]  freq_last;
    logic [8:0]  freq;
    logic        freq_known;

    logic [2:0]  divide_bit;
    logic [8:0]  divide_freq;
    logic        divide_known;
    logic [15:0] divide_sum;
    logic [15:0] divide_trial;
    logic        divide_keep;
    logic [6:0]  divide_quotient;
    logic [6:0]  divide_next;
    logic [6:0]  span_limit;
    logic        span_ready;
    logic        span_usable;

    assign divide_trial = divide_sum + ({7'd0, divide_freq} << divide_bit);
    assign divide_keep  = divide_trial <= REACH_PRODUCT;
    assign divide_next  = divide_keep ? (divide_quotient | (7'd1 << divide_bit)) : divide_quotient;
    assign span_usable  = span_ready && freq_known;

    // The count is quasi-static, so two equal synchronised samples make a
    // clean word. The limit N <= 3283 / F is then rebuilt every eight cycles
    // by a shift-and-compare loop.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            freq_last       <= 10'd0;
            freq            <= 9'd0;
            freq_known      <= 1'b0;
            divide_bit      <= 3'd7;
            divide_freq     <= 9'd0;
            divide_known    <= 1'b0;
            divide_sum      <= 16'd0;
            divide_quotient <= 7'd0;
            span_limit      <= 7'd0;
            span_ready      <= 1'b0;
        end else begin
            freq_last <= {freq_valid, freq_count};
            if ({freq_valid, freq_count} == freq_last) begin
                freq       <= freq_count;
                freq_known <= freq_valid;
            end

            divide_bit <= divide_bit - 3'd1;
            if (divide_bit == 3'd7) begin
                divide_freq     <= freq;
                divide_known    <= freq_known;
                divide_sum      <= 16'd0;
                divide_quotient <= 7'd0;
            end else begin
                if (divide_keep)
                    divide_sum <= divide_trial;
                divide_quotient <= divide_next;
                if (divide_bit == 3'd0) begin
                    span_limit <= divide_next;
                    span_ready <= divide_known;
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Calibration arithmetic
    // -------------------------------------------------------------------------

    logic [1:0] trim_index;
    logic [3:0] trim_kept;
    logic [3:0] trim_bit;
    logic [3:0] trim_next_bit;
    logic [6:0] offset_kept;
    logic [6:0] offset_bit;
    logic [6:0] offset_next_bit;
    logic [6:0] s_final;
    logic [1:0] next_index;
    logic       adjust_fail;
    logic       check_fail;
    logic [6:0] cross_middle;
    logic       high_found;
    logic [6:0] low_point;
    logic [6:0] low_point_waited;

    assign trim_index      = trim_of_step(cal_step);
    assign next_index      = trim_of_step(cal_step + 2'd1);
    assign trim_bit        = 4'd1 << sar_bit;
    assign trim_next_bit   = trim_bit >> 1;
    assign trim_kept       = too_high ? (trim_code[trim_index] & ~trim_bit) : trim_code[trim_index];
    assign offset_bit      = 7'd1 << sar_bit;
    assign offset_next_bit = offset_bit >> 1;
    assign offset_kept     = too_high ? ((s ^ 7'h40) & ~offset_bit) : (s ^ 7'h40);
    assign s_final         = s_of_offset(offset_kept);
    assign adjust_fail     = (s_final == S_MAX && too_low) || (s_final == S_MIN && too_high);
    assign check_fail      = trim_code[check_target] == 4'd0 && too_high;

    // Offset codes u = s + 64 of the vhi crossing and the vlo test point
    function automatic logic [6:0] low_point_of(input logic [6:0] middle, input logic [6:0] span);
        low_point_of = (middle > span) ? middle - span : 7'd1;
    endfunction

    assign cross_middle     = offset_kept + 7'd1;
    assign high_found       = offset_kept != 7'd127;
    assign low_point        = low_point_of(cross_middle, span_limit);
    assign low_point_waited = low_point_of(high_middle, span_limit);

    // -------------------------------------------------------------------------
    // Tracking arithmetic
    // -------------------------------------------------------------------------

    logic       pair_quad;
    logic       pair_duty;
    logic       pair_monitor;
    logic       same_way;
    logic       third_way;
    logic       hold;
    logic       reversal;
    logic       settled;
    logic       search_pair;
    logic       search_start;
    logic       search_end;
    logic       bracket;
    logic       turn_down;
    logic       restart;
    logic [6:0] hold_middle;
    logic [1:0] duty_index;
    logic [4:0] vote_s_next;
    logic [4:0] vote_duty_next;
    logic       slow_up;
    logic       slow_down;
    logic       duty_up;
    logic       duty_down;
    logic       monitor_flag;
    logic       lock_gain;
    logic       lock_drop;
    logic       locked_next;
    logic       fast_next;

    assign hold_middle = 7'(($signed({hold_bottom[6], hold_bottom}) + $signed({hold_top[6], hold_top})) >>> 1);

    always_comb begin
        pair_quad      = fast_gear || frame_pair < 2'd2;
        pair_duty      = !fast_gear && frame_pair == 2'd2;
        pair_monitor   = !fast_gear && frame_pair == 2'd3;
        same_way       = (too_low && prev_up) || (too_high && prev_down);
        third_way      = same_way && prev_repeat;

        // Evidence of a null: an agreeing pair against the last move, or a
        // hold right after a move that the decisions asked for. A stuck
        // comparator gives only holds, so it never shows either.
        hold           = !too_low && !too_high;
        reversal       = (too_low && moved_down) || (too_high && moved_up);
        settled        = hold && (moved_up || moved_down) && !moved_probe;

        case (frame_count)
            2'd0:    duty_index = 2'd0;
            2'd1:    duty_index = 2'd2;
            2'd2:    duty_index = 2'd3;
            default: duty_index = 2'd1;
        endcase

        vote_s_next    = vote_s + (too_low ? 5'd1 : 5'd0) - (too_high ? 5'd1 : 5'd0);
        vote_duty_next = vote_trim[duty_index] + (too_low ? 5'd1 : 5'd0) - (too_high ? 5'd1 : 5'd0);
        slow_up        = pair_quad && !fast_gear && vote_s_next == VOTE_UP;
        slow_down      = pair_quad && !fast_gear && vote_s_next == VOTE_DOWN;
        duty_up        = pair_duty && vote_duty_next == VOTE_UP;
        duty_down      = pair_duty && vote_duty_next == VOTE_DOWN;
        monitor_flag   = pair_monitor && (sel == SEL_HIGH ? too_high : too_low);

        // A code inside the comparator's dead zone gives holds from the
        // start. The search walks up through the holds to a too-high pair,
        // then down from below them to a too-low pair, and locks in the
        // middle of the holds. A stuck comparator gives no decision on
        // either side, so the walk turns at its span and starts again.
        search_pair    = pair_quad && fast_gear && !locked;
        search_start   = search_pair && !searching && hold && !settled;
        search_end     = (search_distance == SEARCH_SPAN) || (s == (search_up ? S_MAX : S_MIN));
        bracket        = search_pair && searching && !search_up && too_low && above_found;
        turn_down      = search_pair && searching && search_up && (too_high || (hold && search_end));
        restart        = search_pair && searching && !search_up && hold && search_end;

        lock_gain      = pair_quad && !locked && (searching ? bracket : (reversal || settled));

        // A detector whose reading lags the last step by a fraction of an
        // LSB dithers over three codes when the null sits near a code, so
        // only a third step in one direction counts against a forced fast
        // gear's lock.
        lock_drop      = locked && (monitor_flag
                                    || (pair_quad && fast_gear && third_way)
                                    || (slow_up && slow_last_up)
                                    || (slow_down && slow_last_down));
        locked_next    = (locked && !lock_drop) || lock_gain;

        case (gear_force)
            GEAR_FAST: fast_next = 1'b1;
            GEAR_SLOW: fast_next = 1'b0;
            default:   fast_next = !locked_next;
        endcase
    end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    // Null evidence and the search start afresh
    task automatic clear_moves();
        moved_up    <= 1'b0;
        moved_down  <= 1'b0;
        moved_probe <= 1'b0;
        searching   <= 1'b0;
    endtask

    // One search move, marked as a probe so its hold is no evidence
    task automatic search_move(input logic [6:0] target, input logic up);
        s           <= target;
        moved_up    <= up;
        moved_down  <= !up;
        moved_probe <= 1'b1;
    endtask

    // Entry into tracking, after calibration or at a tracking start
    task automatic enter_tracking();
        state       <= TRACK;
        sel         <= SEL_QUAD;
        locked      <= 1'b0;
        prev_up     <= 1'b0;
        prev_down   <= 1'b0;
        prev_repeat <= 1'b0;
        clear_moves();
        fast_gear   <= gear_force != GEAR_SLOW;
        frame_pair  <= 2'd0;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state             <= PRESET_VALID ? TRACK : CAL_TRIM;
            slot              <= 5'd0;
            first_sample      <= 1'b0;
            cal_step          <= 2'd0;
            sar_bit           <= 3'd3;
            check_target      <= 2'd0;
            high_middle       <= 7'd0;
            s                 <= PRESET_VALID ? RESET_CODE_S : 7'd0;
            range             <= PRESET_VALID ? RESET_RANGE : 2'd3;
            trim_code[0]      <= PRESET_VALID ? RESET_TRIM[3:0] : 4'd8;
            trim_code[1]      <= RESET_TRIM[7:4];
            trim_code[2]      <= RESET_TRIM[11:8];
            trim_code[3]      <= RESET_TRIM[15:12];
            sel               <= PRESET_VALID ? SEL_QUAD : SEL_I;
            swap              <= 1'b0;
            locked            <= 1'b0;
            cal_done          <= 1'b0;
            cal_fail          <= 1'b0;
            cal_valid         <= PRESET_VALID;
            fast_gear         <= FORCE_GEAR != GEAR_SLOW;
            gate_auto         <= 1'b0;
            gate_shut         <= !PRESET_VALID;
            preset_open       <= PRESET_VALID;
            token             <= 1'b0;
            monitor_toggle    <= 1'b0;
            prev_up           <= 1'b0;
            prev_down         <= 1'b0;
            prev_repeat       <= 1'b0;
            moved_up          <= 1'b0;
            moved_down        <= 1'b0;
            moved_probe       <= 1'b0;
            searching         <= 1'b0;
            search_up         <= 1'b1;
            search_distance   <= 4'd0;
            above_found       <= 1'b0;
            hold_bottom       <= 7'd0;
            hold_top          <= 7'd0;
            frame_pair        <= 2'd0;
            frame_count       <= 2'd0;
            monitor_high      <= 1'b1;
            vote_s            <= 5'd0;
            for (int i = 0; i < 4; i++)
                vote_trim[i]  <= 5'd0;
            slow_last_up      <= 1'b0;
            slow_last_down    <= 1'b0;
            cal_request_seen  <= 1'b0;
            preset_valid_last <= PRESET_VALID;
            loss_seen         <= 1'b0;
            relock_due        <= 1'b0;
            unlocked_seen     <= 1'b0;
            close_count       <= 3'd0;
            pending_preset    <= 1'b0;
            gray              <= 2'd0;
        end else begin
            gray              <= {gray[0], ~gray[1]};
            cal_request_seen  <= cal_request;
            preset_valid_last <= preset_valid;
            loss_seen         <= loss_toggle;

            // A loss turns the token away from its toggle, and only lock seen
            // low and then high after it brings the token back, so a second
            // loss before relock leaves the gates shut.
            if (loss_event) begin
                token         <= ~loss_toggle;
                relock_due    <= 1'b1;
                unlocked_seen <= 1'b0;
            end else if (relock_due && !locked) begin
                unlocked_seen <= 1'b1;
            end else if (relock_due && unlocked_seen) begin
                token         <= loss_seen;
                relock_due    <= 1'b0;
            end

            if (hold_request) begin
                close_count    <= CLOSE_CYCLES;
                pending_preset <= want_preset;
                gate_shut      <= 1'b1;
                gate_auto      <= 1'b0;
                locked         <= 1'b0;
                if (want_calibration) begin
                    cal_done  <= 1'b0;
                    cal_fail  <= 1'b0;
                    cal_valid <= 1'b0;
                end

            end else if (closing && !launch) begin
                close_count <= loss_event ? CLOSE_CYCLES : close_count - 3'd1;

            end else if (start_calibration) begin
                close_count    <= 3'd0;
                gate_shut      <= 1'b1;
                state          <= CAL_TRIM;
                cal_step       <= 2'd0;
                sar_bit        <= 3'd3;
                trim_code[0]   <= 4'd8;
                s              <= 7'd0;
                range          <= 2'd3;
                sel            <= SEL_I;
                swap           <= 1'b0;
                slot           <= 5'd0;
                locked         <= 1'b0;
                cal_done       <= 1'b0;
                cal_fail       <= 1'b0;
                cal_valid      <= 1'b0;
                gate_auto      <= 1'b0;
                fast_gear      <= 1'b1;
                vote_s         <= 5'd0;
                for (int i = 0; i < 4; i++)
                    vote_trim[i] <= 5'd0;
                slow_last_up   <= 1'b0;
                slow_last_down <= 1'b0;

            end else if (start_tracking) begin
                close_count <= 3'd0;
                if (load_preset) begin
                    s            <= (preset_s == 7'h40) ? S_MIN : preset_s;
                    range        <= preset_range;
                    trim_code[0] <= preset_trim[3:0];
                    trim_code[1] <= preset_trim[7:4];
                    trim_code[2] <= preset_trim[11:8];
                    trim_code[3] <= preset_trim[15:12];
                    cal_valid    <= 1'b1;
                    cal_fail     <= 1'b0;
                    preset_open  <= 1'b1;
                    gate_shut    <= 1'b0;
                end
                enter_tracking();
                swap           <= 1'b0;
                slot           <= 5'd0;
                vote_s         <= 5'd0;
                for (int i = 0; i < 4; i++)
                    vote_trim[i] <= 5'd0;
                slow_last_up   <= 1'b0;
                slow_last_down <= 1'b0;

            end else if (state == CAL_WAIT) begin
                if (span_usable) begin
                    state <= CAL_LOW;
                    sel   <= SEL_LOW;
                    s     <= s_of_offset(low_point_waited);
                end

            end else if (!capture_first && !capture_second) begin
                slot <= slot + 5'd1;

            end else if (capture_first) begin
                first_sample <= sample;
                swap         <= 1'b1;
                slot         <= slot + 5'd1;

            end else begin
                swap <= 1'b0;
                slot <= 5'd0;

                case (state)

                    // Four-step search of one duty trim
                    CAL_TRIM: begin
                        if (sar_bit != 3'd0) begin
                            trim_code[trim_index] <= trim_kept | trim_next_bit;
                            sar_bit               <= sar_bit - 3'd1;
                        end else begin
                            // Trim 15 was the last trial, but trim 0 was never
                            // measured, so only the bottom rail gets a check.
                            trim_code[trim_index] <= trim_kept;
                            if (trim_kept == 4'd15 && too_low)
                                cal_fail <= 1'b1;
                            if (trim_kept == 4'd0) begin
                                state        <= CAL_CHECK;
                                check_target <= trim_index;
                            end else if (cal_step == 2'd3) begin
                                state   <= CAL_HIGH;
                                sel     <= SEL_HIGH;
                                range   <= 2'd3;
                                s       <= CROSS_START;
                                sar_bit <= 3'd6;
                            end else begin
                                cal_step              <= cal_step + 2'd1;
                                sar_bit               <= 3'd3;
                                trim_code[next_index] <= 4'd8;
                                sel                   <= sel_of_trim(next_index);
                            end
                        end
                    end

                    // Six-step search of the vhi crossing
                    CAL_HIGH: begin
                        if (sar_bit != 3'd1) begin
                            s       <= s_of_offset(offset_kept | offset_next_bit);
                            sar_bit <= sar_bit - 3'd1;
                        end else begin
                            high_middle <= cross_middle;
                            // s = +63 was the last trial, so a crossing above
                            // it is known without a check.
                            if (!high_found && range != 2'd0) begin
                                range   <= range - 2'd1;
                                s       <= CROSS_START;
                                sar_bit <= 3'd6;
                            end else if (!high_found) begin
                                cal_fail <= 1'b1;
                                state    <= CAL_ADJUST;
                                sel      <= SEL_QUAD;
                                s        <= 7'd0;
                                sar_bit  <= 3'd6;
                            end else if (span_usable) begin
                                state <= CAL_LOW;
                                sel   <= SEL_LOW;
                                s     <= s_of_offset(low_point);
                            end else begin
                                state <= CAL_WAIT;
                            end
                        end
                    end

                    // One test at the vlo side of the allowed span
                    CAL_LOW: begin
                        if (!too_high) begin
                            state   <= CAL_ADJUST;
                            sel     <= SEL_QUAD;
                            s       <= 7'd0;
                            sar_bit <= 3'd6;
                        end else if (range != 2'd0) begin
                            state   <= CAL_HIGH;
                            sel     <= SEL_HIGH;
                            range   <= range - 2'd1;
                            s       <= CROSS_START;
                            sar_bit <= 3'd6;
                        end else if (s != S_MIN) begin
                            state <= CAL_REACH;
                            s     <= S_MIN;
                        end else begin
                            cal_fail <= 1'b1;
                            state    <= CAL_ADJUST;
                            sel      <= SEL_QUAD;
                            s        <= 7'd0;
                            sar_bit  <= 3'd6;
                        end
                    end

                    // No range reaches, so the coarsest is kept if its vlo
                    // crossing lies within the code.
                    CAL_REACH: begin
                        if (too_high)
                            cal_fail <= 1'b1;
                        state   <= CAL_ADJUST;
                        sel     <= SEL_QUAD;
                        s       <= 7'd0;
                        sar_bit <= 3'd6;
                    end

                    // Seven-step search of the adjuster code
                    CAL_ADJUST: begin
                        if (sar_bit != 3'd0) begin
                            s       <= s_of_offset(offset_kept | offset_next_bit);
                            sar_bit <= sar_bit - 3'd1;
                        end else begin
                            // Both rails of s were the last trial, so the last
                            // decision there is known without a check.
                            enter_tracking();
                            s         <= s_final;
                            cal_done  <= 1'b1;
                            cal_fail  <= cal_fail || adjust_fail;
                            cal_valid <= !(cal_fail || adjust_fail);
                            gate_auto <= !(cal_fail || adjust_fail);
                            gate_shut <= 1'b0;
                        end
                    end

                    // A trim left at zero must not still read too high
                    CAL_CHECK: begin
                        if (check_fail)
                            cal_fail <= 1'b1;
                        if (cal_step == 2'd3) begin
                            state   <= CAL_HIGH;
                            sel     <= SEL_HIGH;
                            range   <= 2'd3;
                            s       <= CROSS_START;
                            sar_bit <= 3'd6;
                        end else begin
                            state                 <= CAL_TRIM;
                            cal_step              <= cal_step + 2'd1;
                            sar_bit               <= 3'd3;
                            trim_code[next_index] <= 4'd8;
                            sel                   <= sel_of_trim(next_index);
                        end
                    end

                    // Fast gear or slow-gear frames
                    default: begin
                        if (pair_quad) begin
                            prev_up     <= too_low;
                            prev_down   <= too_high;
                            prev_repeat <= same_way;
                        end

                        // Moves of the code, dead-zone search first
                        if (search_start) begin
                            searching       <= 1'b1;
                            search_up       <= 1'b1;
                            search_distance <= 4'd1;
                            above_found     <= 1'b0;
                            hold_bottom     <= s;
                            hold_top        <= s;
                            search_move(step_s(s, 1'b1, 1'b0), 1'b1);
                        end else if (bracket) begin
                            s <= hold_middle;
                        end else if (turn_down) begin
                            search_up       <= 1'b0;
                            search_distance <= 4'd1;
                            above_found     <= too_high;
                            if (hold)
                                hold_top <= s;
                            search_move(step_s(hold_bottom, 1'b0, 1'b1), 1'b0);
                        end else if (restart) begin
                            searching <= 1'b0;
                            search_move(hold_middle, 1'b1);
                        end else if (search_pair && searching && hold) begin
                            search_distance <= search_distance + 4'd1;
                            if (search_up)
                                hold_top <= s;
                            else
                                hold_bottom <= s;
                            search_move(step_s(s, search_up, !search_up), search_up);
                        end else if (pair_quad && fast_gear) begin
                            // A decision that closes no bracket ends the search
                            searching <= 1'b0;
                            s         <= step_s(s, too_low, too_high);
                            if (!hold) begin
                                moved_up    <= too_low;
                                moved_down  <= too_high;
                                moved_probe <= 1'b0;
                            end
                        end else if (pair_quad) begin
                            vote_s <= (slow_up || slow_down) ? 5'd0 : vote_s_next;
                            if (slow_up || slow_down) begin
                                s              <= step_s(s, slow_up, slow_down);
                                slow_last_up   <= slow_up;
                                slow_last_down <= slow_down;
                                moved_up       <= slow_up;
                                moved_down     <= slow_down;
                                moved_probe    <= 1'b0;
                            end
                        end

                        if (pair_duty) begin
                            vote_trim[duty_index] <= (duty_up || duty_down) ? 5'd0 : vote_duty_next;
                            trim_code[duty_index] <= step_trim(trim_code[duty_index], duty_up, duty_down);
                        end

                        if (monitor_flag)
                            monitor_toggle <= ~monitor_toggle;

                        locked    <= locked_next;
                        fast_gear <= fast_next;
                        if (lock_drop || lock_gain) begin
                            clear_moves();
                            vote_s         <= 5'd0;
                            slow_last_up   <= 1'b0;
                            slow_last_down <= 1'b0;
                        end
                        // Preset codes stand in for a finished calibration, so
                        // the gates open at the first pair as after one.
                        if ((locked_next || preset_open) && cal_valid)
                            gate_auto <= 1'b1;
                        preset_open <= 1'b0;

                        // Next pair
                        if (fast_next) begin
                            frame_pair <= 2'd0;
                            sel        <= SEL_QUAD;
                        end else begin
                            frame_pair <= fast_gear ? 2'd0 : frame_pair + 2'd1;
                            case (fast_gear ? 2'd0 : frame_pair + 2'd1)
                                2'd2:    sel <= sel_of_trim(duty_index);
                                2'd3:    sel <= monitor_high ? SEL_HIGH : SEL_LOW;
                                default: sel <= SEL_QUAD;
                            endcase
                            if (!fast_gear && frame_pair == 2'd3) begin
                                frame_count  <= frame_count + 2'd1;
                                monitor_high <= ~monitor_high;
                            end
                        end
                    end

                endcase
            end
        end
    end

endmodule
