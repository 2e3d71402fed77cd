// LEPOD start-up and lock logic

module lepod_logic #(
    parameter int BIAS_CYCLES   = 125,
    parameter int SETTLE_CYCLES = 16,
    parameter int LEVEL_CYCLES  = 100,
    parameter int FLOCK_WAIT_0  = 160,
    parameter int FLOCK_WAIT_1  = 208,
    parameter int FLOCK_WAIT_2  = 304,
    parameter int FLOCK_WAIT_3  = 368,
    parameter int FLOCK_WAIT_4  = 560,
    parameter int FLOCK_WAIT_5  = 624,
    parameter int FLOCK_QUIET   = 128,
    parameter int FLOCK_LIMIT   = 1000,
    parameter int TRIM_STOP     = 4,
    parameter int TRIM_SETTLE   = 4,
    parameter int TRIM_WINDOW   = 32,
    parameter int TRIM_EDGE     = 80,
    parameter int CHECK_SETTLE  = 32,
    parameter int LOCK_CYCLES   = 5120,
    parameter int GM_LIMIT_3    = 360,
    parameter int GM_LIMIT_2    = 510,
    parameter int GM_LIMIT_1    = 721,
    parameter int TOP_BAND_SLOW = 6528
) (
    input  logic        clk125,
    input  logic        reset_n,
    input  logic        cnt,
    input  logic        low,
    input  logic        high,
    output logic [3:0]  band,
    output logic [1:0]  gm,
    output logic [2:0]  trim,
    output logic        sel,
    output logic        en_bias,
    output logic        en_vco,
    output logic        en_buf,
    output logic        en_gm,
    output logic        en_cp,
    output logic        en_pfd,
    output logic        en_div,
    output logic [2:0]  hold,
    output logic        rst,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata
);

    // Hold levels, one-hot as the filter decodes them
    localparam logic [2:0] HOLD_VMID = 3'b100;
    localparam logic [2:0] HOLD_VLO  = 3'b010;
    localparam logic [2:0] HOLD_VHI  = 3'b001;
    localparam logic [2:0] HOLD_OFF  = 3'b000;

    typedef enum logic [3:0] {
        S_BIAS    = 4'd0,
        S_BAND    = 4'd1,
        S_KVCO    = 4'd2,
        S_FLOCK   = 4'd3,
        S_VWIN    = 4'd4,
        S_QUALIFY = 4'd5,
        S_TRIM    = 4'd6,
        S_RUN     = 4'd7,
        S_RECHECK = 4'd8,
        S_FAULT   = 4'd9
    } state_t;

    // Steps inside a state
    typedef enum logic [2:0] {
        P_SETTLE  = 3'd0,
        P_MEASURE = 3'd1,
        P_JUDGE   = 3'd2,
        P_STOP    = 3'd3,
        P_CONFIRM = 3'd4
    } step_t;

    state_t      state;
    step_t       step;
    logic [15:0] timer;
    logic [1:0]  bit_index;
    logic [3:0]  band_value;
    logic [1:0]  gm_value;
    logic [2:0]  trim_value;
    logic        sel_value;
    logic        high_level;
    logic [15:0] sum_low;
    logic signed [15:0] kvco_count;
    logic [7:0]  divides;
    logic        stepped;
    logic        lock;
    logic        lol;
    logic        trim_edge;
    logic        trim_fail;
    logic        confirming;
    logic        edge_judging;
    logic [7:0]  edge_held;
    logic        count_fault;
    logic [3:0]  restarts;

    logic        window_start;
    logic [7:0]  window_lag;
    logic [4:0]  window_pairs;
    logic        window_done;
    logic        window_timeout;
    logic [15:0] window_sum;
    logic        detector_restart;
    logic        detector_trip;
    logic [15:0] detector_held;
    logic        edge_seen;
    logic        edge_early;

    logic [1:0]  low_sync;
    logic [1:0]  high_sync;

    logic [3:0]  force_enable;
    logic [3:0]  force_band;
    logic [1:0]  force_gm;
    logic [2:0]  force_trim;
    logic        force_sel;
    logic [15:0] lock_cycles;
    logic        command_restart;
    logic        command_clear;

    // Release reset on clk125, so that no flop sees it leave near an edge
    logic [1:0] reset_sync;
    logic       ready_n;

    always_ff @(posedge clk125 or negedge reset_n)
        if (!reset_n) reset_sync <= '0;
        else          reset_sync <= {reset_sync[0], 1'b1};

    assign ready_n = reset_sync[1];

    // Edge timing and the two counters
    lepod_cnt_sampler sampler (
        .clk(clk125), .reset_n(ready_n), .cnt, .edge_seen, .edge_early
    );

    lepod_window window (
        .clk(clk125), .reset_n(ready_n), .start(window_start), .lag(window_lag), .pairs(window_pairs),
        .edge_seen, .edge_early, .done(window_done), .timeout(window_timeout), .sum(window_sum)
    );

    lepod_lock_detect detector (
        .clk(clk125), .reset_n(ready_n), .restart(detector_restart), .edge_seen,
        .trip(detector_trip), .held(detector_held)
    );

    // Resolve the window comparator outputs
    always_ff @(posedge clk125 or negedge ready_n)
        if (!ready_n) begin
            low_sync  <= '0;
            high_sync <= '0;
        end else begin
            low_sync  <= {low_sync[0], low};
            high_sync <= {high_sync[0], high};
        end

    // Pick the trim code from the codes that divide
    logic [2:0] trim_choice;
    logic       trim_found;
    logic       trim_at_edge;
    logic [2:0] trim_first;
    logic [2:0] trim_last;

    always_comb begin
        logic [3:0] run_start, run_length, best_start, best_length;
        logic [3:0] first, final_code;
        best_start  = '0;
        best_length = '0;
        run_start   = '0;
        run_length  = '0;
        for (int code = 0; code < 8; code++) begin
            if (divides[code]) begin
                if (run_length == 0)
                    run_start = 4'(code);
                run_length = run_length + 4'd1;
                if (run_length > best_length) begin
                    best_length = run_length;
                    best_start  = run_start;
                end
            end else begin
                run_length = '0;
            end
        end
        first      = best_start;
        final_code = best_start + best_length - 4'd1;
        trim_found   = best_length != 0;
        trim_first   = 3'(first);
        trim_last    = 3'(final_code);
        trim_at_edge = (first == 4'd0) != (final_code == 4'd7);

        // Keep a code two steps inside a failing edge, or the bank end where that is nearer
        if (best_length == 4'd8)
            trim_choice = 3'd4;
        else if (first == 4'd0)
            trim_choice = (final_code >= 4'd1) ? 3'(final_code - 4'd1) : 3'd0;
        else if (final_code == 4'd7)
            trim_choice = (first <= 4'd6) ? 3'(first + 4'd1) : 3'd7;
        else
            trim_choice = 3'((first + final_code) >> 1);
    end

    // Helper settling before hand-off, sized for the lowest Kvco of each class of D
    logic [15:0] flock_wait;

    always_comb
        if (kvco_count >= $signed(16'(GM_LIMIT_1)))
            flock_wait = 16'(FLOCK_WAIT_0);
        else if (kvco_count >= $signed(16'(GM_LIMIT_2)))
            flock_wait = 16'(FLOCK_WAIT_1);
        else if (kvco_count >= $signed(16'(GM_LIMIT_3)))
            flock_wait = 16'(FLOCK_WAIT_2);
        else if (kvco_count >= $signed(16'd270))
            flock_wait = 16'(FLOCK_WAIT_3);
        else if (kvco_count >= $signed(16'd180))
            flock_wait = 16'(FLOCK_WAIT_4);
        else
            flock_wait = 16'(FLOCK_WAIT_5);

    // Judge a band window and the Kvco counts
    logic        band_slow;
    logic [3:0]  band_decided;
    logic signed [15:0] kvco_difference;

    // Lock point from the two Kvco sums, against vwin's thresholds at a quarter and three
    // quarters of the span from vlo to vhi (the bias ladder's ratios)
    localparam int KVCO_TARGET = 22528;
    logic signed [17:0] lock_offset;
    logic               lock_below;
    logic               lock_above;

    assign lock_offset = 18'(sum_low) - 18'(KVCO_TARGET);
    assign lock_below  = (lock_offset <<< 2) < 18'(kvco_difference);
    assign lock_above  = (lock_offset <<< 2) > 18'(kvco_difference) + 18'(kvco_difference) * 18'sd2;

    assign band_slow       = window_sum >= (bit_index[1] ? 16'd1536 : 16'd6144);
    assign band_decided    = band_slow ? band_value : band_value & ~(4'd1 << bit_index);
    assign kvco_difference = $signed(sum_low - window_sum);

    // Sequence
    always_ff @(posedge clk125 or negedge ready_n)
        if (!ready_n) begin
            state            <= S_BIAS;
            step             <= P_SETTLE;
            timer            <= '0;
            bit_index        <= 2'd3;
            band_value       <= 4'd8;
            gm_value         <= 2'd1;
            trim_value       <= 3'd4;
            sel_value        <= 1'b0;
            high_level       <= 1'b0;
            sum_low          <= '0;
            kvco_count       <= '0;
            divides          <= '0;
            stepped          <= 1'b0;
            lock             <= 1'b0;
            lol              <= 1'b0;
            trim_edge        <= 1'b0;
            trim_fail        <= 1'b0;
            confirming       <= 1'b0;
            edge_judging     <= 1'b0;
            edge_held        <= '0;
            count_fault      <= 1'b0;
            restarts         <= '0;
            window_start     <= 1'b0;
            window_lag       <= 8'd24;
            window_pairs     <= 5'd8;
            detector_restart <= 1'b0;
        end else begin
            window_start     <= 1'b0;
            detector_restart <= 1'b0;
            if (timer != 16'hffff)
                timer <= timer + 16'd1;

            if (command_clear) begin
                lol         <= 1'b0;
                trim_fail   <= 1'b0;
                count_fault <= 1'b0;
            end

            if (command_restart) begin
                state      <= S_BAND;
                step       <= P_SETTLE;
                timer      <= '0;
                bit_index  <= 2'd3;
                band_value <= 4'd8;
                sel_value  <= 1'b0;
                stepped    <= 1'b0;
                lock       <= 1'b0;
            end else begin
                case (state)
                    // Bias on, dividers in reset
                    S_BIAS:
                        if (timer >= 16'(BIAS_CYCLES - 1)) begin
                            state      <= S_BAND;
                            step       <= P_SETTLE;
                            timer      <= '0;
                            bit_index  <= 2'd3;
                            band_value <= 4'd8;
                        end

                    // Binary search on the band, windows of 1, 1, 2 and 2 us
                    S_BAND:
                        case (step)
                            P_SETTLE:
                                if (timer >= 16'(SETTLE_CYCLES - 1)) begin
                                    step         <= P_MEASURE;
                                    window_start <= 1'b1;
                                    window_lag   <= bit_index[1] ? 8'd24 : 8'd48;
                                    window_pairs <= bit_index[1] ? 5'd8 : 5'd16;
                                end
                            default:
                                if (window_timeout) begin
                                    state       <= S_FAULT;
                                    count_fault <= 1'b1;
                                end else if (window_done) begin
                                    timer   <= '0;
                                    step    <= P_SETTLE;
                                    if (bit_index != 2'd0) begin
                                        bit_index  <= bit_index - 2'd1;
                                        band_value <= band_decided | (4'd1 << (bit_index - 2'd1));
                                    end else if (band_decided == 4'd15 && window_sum > 16'(TOP_BAND_SLOW)) begin
                                        // The top band still counts far too slow, so a divider drops edges
                                        band_value  <= band_decided;
                                        state       <= S_FAULT;
                                        count_fault <= 1'b1;
                                    end else if (trim_fail) begin
                                        band_value <= band_decided;
                                        state      <= S_KVCO;
                                        high_level <= 1'b0;
                                    end else begin
                                        band_value <= band_decided;
                                        state      <= S_TRIM;
                                        step       <= P_STOP;
                                        trim_value <= 3'd0;
                                        sel_value  <= 1'b1;
                                        divides    <= '0;
                                        confirming <= 1'b0;
                                        edge_judging <= 1'b0;
                                        edge_held  <= '0;
                                    end
                                end
                        endcase

                    // Counts at vlo and vhi give Kvco, which sets gm
                    S_KVCO:
                        case (step)
                            P_SETTLE:
                                if (timer >= 16'(LEVEL_CYCLES - 1)) begin
                                    step         <= P_MEASURE;
                                    window_start <= 1'b1;
                                    window_lag   <= 8'd176;
                                    window_pairs <= 5'd16;
                                end
                            default:
                                if (window_timeout) begin
                                    state       <= S_FAULT;
                                    count_fault <= 1'b1;
                                end else if (window_done) begin
                                    timer <= '0;
                                    step  <= P_SETTLE;
                                    if (!high_level) begin
                                        sum_low    <= window_sum;
                                        high_level <= 1'b1;
                                    end else begin
                                        kvco_count <= kvco_difference;
                                        if (kvco_difference < $signed(16'(GM_LIMIT_3)))
                                            gm_value <= 2'd3;
                                        else if (kvco_difference < $signed(16'(GM_LIMIT_2)))
                                            gm_value <= 2'd2;
                                        else if (kvco_difference < $signed(16'(GM_LIMIT_1)))
                                            gm_value <= 2'd1;
                                        else
                                            gm_value <= 2'd0;
                                        state            <= S_FLOCK;
                                        detector_restart <= 1'b1;

                                        // Step the band now when the lock point lies outside
                                        // the window, so that the helper settles only once
                                        if (!stepped && lock_below && band_value != 4'd0) begin
                                            band_value <= band_value - 4'd1;
                                            stepped    <= 1'b1;
                                        end else if (!stepped && lock_above && band_value != 4'd15) begin
                                            band_value <= band_value + 4'd1;
                                            stepped    <= 1'b1;
                                        end
                                    end
                                end
                        endcase

                    // Helper settles on the pump
                    S_FLOCK:
                        if ((timer >= flock_wait && detector_held >= 16'(FLOCK_QUIET))
                                || timer >= 16'(FLOCK_LIMIT)) begin
                            state <= S_VWIN;
                            timer <= '0;
                        end

                    // Step the band once toward the rail if vctrl left the window
                    S_VWIN:
                        if (timer >= 16'd7) begin
                            timer <= '0;
                            if (!stepped && low_sync[1] && band_value != 4'd0) begin
                                band_value       <= band_value - 4'd1;
                                stepped          <= 1'b1;
                                state            <= S_FLOCK;
                                detector_restart <= 1'b1;
                            end else if (!stepped && high_sync[1] && band_value != 4'd15) begin
                                band_value       <= band_value + 4'd1;
                                stepped          <= 1'b1;
                                state            <= S_FLOCK;
                                detector_restart <= 1'b1;
                            end else begin
                                state            <= S_QUALIFY;
                                sel_value        <= !trim_fail;
                                detector_restart <= 1'b1;
                            end
                        end

                    // Sampling loop alone, with lock once the difference holds. A trip through
                    // the divider is counted again on cmldiv2 before it is taken as a loss of lock.
                    S_QUALIFY:
                        if (timer >= 16'd2 && detector_trip) begin
                            timer <= '0;
                            if (sel_value) begin
                                state     <= S_RECHECK;
                                sel_value <= 1'b0;
                            end else begin
                                lol        <= 1'b1;
                                state      <= S_BAND;
                                step       <= P_SETTLE;
                                bit_index  <= 2'd3;
                                band_value <= 4'd8;
                                stepped    <= 1'b0;
                                if (restarts != 4'hf)
                                    restarts <= restarts + 4'd1;
                            end
                        end else if (detector_held >= lock_cycles) begin
                            lock             <= 1'b1;
                            timer            <= '0;
                            state            <= S_RUN;
                            detector_restart <= 1'b1;
                        end

                    // Try every trim code through the divider with vctrl held at vmid. vcobuf
                    // stops the divider before each code, so every code must start it.
                    S_TRIM:
                        case (step)
                            P_STOP:
                                if (timer >= 16'(TRIM_STOP - 1)) begin
                                    step  <= P_SETTLE;
                                    timer <= '0;
                                end
                            P_SETTLE:
                                if (timer >= 16'(TRIM_SETTLE - 1)) begin
                                    step             <= P_JUDGE;
                                    timer            <= '0;
                                    detector_restart <= 1'b1;
                                end
                            // The count held before the restart is still visible for a cycle
                            P_JUDGE:
                                if (timer >= 16'd2
                                        && (detector_trip || detector_held
                                            >= 16'(edge_judging ? TRIM_EDGE : TRIM_WINDOW))) begin
                                    timer <= '0;
                                    if (confirming) begin
                                        // Count on cmldiv2 again for the Kvco windows
                                        if (detector_trip) begin
                                            trim_value <= 3'd4;
                                            trim_fail  <= 1'b1;
                                        end
                                        sel_value  <= 1'b0;
                                        state      <= S_KVCO;
                                        step       <= P_SETTLE;
                                        high_level <= 1'b0;
                                    end else if (edge_judging) begin
                                        // A failing edge code leaves the run, which is judged again
                                        if (detector_trip)
                                            divides[trim_value] <= 1'b0;
                                        else
                                            edge_held[trim_value] <= 1'b1;
                                        edge_judging <= 1'b0;
                                        step         <= P_CONFIRM;
                                    end else begin
                                        divides[trim_value] <= !detector_trip;
                                        if (trim_value == 3'd7) begin
                                            step <= P_CONFIRM;
                                        end else begin
                                            trim_value <= trim_value + 3'd1;
                                            step       <= P_STOP;
                                        end
                                    end
                                end
                            // Count each inner end of the run for longer, because an output a few
                            // percent off can hold the short count. Then keep the chosen code and
                            // start the divider on it once more.
                            default: begin
                                timer     <= '0;
                                trim_edge <= trim_found && trim_at_edge;
                                if (trim_found && trim_last != 3'd7 && !edge_held[trim_last]) begin
                                    trim_value   <= trim_last;
                                    edge_judging <= 1'b1;
                                    step         <= P_STOP;
                                end else if (trim_found && trim_first != 3'd0 && !edge_held[trim_first]) begin
                                    trim_value   <= trim_first;
                                    edge_judging <= 1'b1;
                                    step         <= P_STOP;
                                end else if (trim_found) begin
                                    trim_value <= trim_choice;
                                    confirming <= 1'b1;
                                    step       <= P_STOP;
                                end else begin
                                    trim_value <= 3'd4;
                                    sel_value  <= 1'b0;
                                    trim_fail  <= 1'b1;
                                    state      <= S_KVCO;
                                    step       <= P_SETTLE;
                                    high_level <= 1'b0;
                                end
                            end
                        endcase

                    // Watch lock, and count again on cmldiv2 when the divider path fails
                    S_RUN:
                        if (detector_trip) begin
                            timer <= '0;
                            if (sel_value) begin
                                state     <= S_RECHECK;
                                sel_value <= 1'b0;
                            end else begin
                                lol        <= 1'b1;
                                lock       <= 1'b0;
                                state      <= S_BAND;
                                step       <= P_SETTLE;
                                bit_index  <= 2'd3;
                                band_value <= 4'd8;
                                stepped    <= 1'b0;
                                if (restarts != 4'hf)
                                    restarts <= restarts + 4'd1;
                            end
                        end

                    // A count on cmldiv2 that holds as long as lock qualification means that the
                    // divider failed and lock holds. A slow slip needs that long to show.
                    S_RECHECK:
                        if (timer == 16'(CHECK_SETTLE - 1)) begin
                            detector_restart <= 1'b1;
                        end else if (timer >= 16'(CHECK_SETTLE + 1) && detector_trip) begin
                            lol        <= 1'b1;
                            lock       <= 1'b0;
                            state      <= S_BAND;
                            step       <= P_SETTLE;
                            timer      <= '0;
                            bit_index  <= 2'd3;
                            band_value <= 4'd8;
                            stepped    <= 1'b0;
                            if (restarts != 4'hf)
                                restarts <= restarts + 4'd1;
                        end else if (timer >= 16'(CHECK_SETTLE + 1) && detector_held >= lock_cycles) begin
                            trim_fail        <= 1'b1;
                            lock             <= 1'b1;
                            state            <= S_RUN;
                            detector_restart <= 1'b1;
                        end

                    default: ;
                endcase
            end
        end

    // Drive the analog blocks from the state
    always_ff @(posedge clk125 or negedge ready_n)
        if (!ready_n) begin
            en_bias <= 1'b0;
            en_vco  <= 1'b0;
            en_buf  <= 1'b0;
            en_div  <= 1'b0;
            en_cp   <= 1'b0;
            en_pfd  <= 1'b0;
            en_gm   <= 1'b0;
            hold    <= HOLD_VMID;
            rst     <= 1'b1;
            band    <= 4'd8;
            gm      <= 2'd1;
            trim    <= 3'd4;
            sel     <= 1'b0;
        end else begin
            en_bias <= 1'b1;
            en_vco  <= state != S_BIAS;
            en_buf  <= state != S_BIAS && !(state == S_TRIM && step == P_STOP);
            en_div  <= state != S_BIAS;
            rst     <= state == S_BIAS;
            en_cp   <= state == S_FLOCK || state == S_VWIN;
            en_pfd  <= state == S_FLOCK || state == S_VWIN;
            en_gm   <= state == S_QUALIFY || state == S_RUN || state == S_RECHECK;
            case (state)
                S_KVCO:                          hold <= high_level ? HOLD_VHI : HOLD_VLO;
                S_FLOCK, S_VWIN, S_QUALIFY,
                S_RUN, S_RECHECK:                hold <= HOLD_OFF;
                default:                         hold <= HOLD_VMID;
            endcase
            band <= force_enable[0] ? force_band : band_value;
            gm   <= force_enable[1] ? force_gm   : gm_value;
            trim <= force_enable[2] ? force_trim : trim_value;
            sel  <= force_enable[3] ? force_sel  : sel_value;
        end

    // Register block
    always_ff @(posedge clk125 or negedge ready_n)
        if (!ready_n) begin
            force_enable    <= '0;
            force_band      <= 4'd8;
            force_gm        <= 2'd1;
            force_trim      <= 3'd4;
            force_sel       <= 1'b0;
            lock_cycles     <= 16'(LOCK_CYCLES);
            command_restart <= 1'b0;
            command_clear   <= 1'b0;
            reg_rdata       <= '0;
        end else begin
            command_restart <= 1'b0;
            command_clear   <= 1'b0;
            if (reg_we)
                case (reg_addr)
                    4'h4: begin
                        force_enable    <= reg_wdata[3:0];
                        command_restart <= reg_wdata[4];
                        command_clear   <= reg_wdata[5];
                    end
                    4'h5: begin
                        force_band <= reg_wdata[3:0];
                        force_gm   <= reg_wdata[5:4];
                        force_trim <= reg_wdata[8:6];
                        force_sel  <= reg_wdata[9];
                    end
                    4'h6:    lock_cycles <= reg_wdata;
                    default: ;
                endcase

            case (reg_addr)
                4'h0:    reg_rdata <= {restarts, 2'b00, stepped, count_fault, trim_fail, trim_edge,
                                       lol, lock, state};
                4'h1:    reg_rdata <= {6'd0, sel, trim, gm, band};
                4'h2:    reg_rdata <= kvco_count;
                4'h3:    reg_rdata <= {8'd0, divides};
                4'h4:    reg_rdata <= {12'd0, force_enable};
                4'h5:    reg_rdata <= {6'd0, force_sel, force_trim, force_gm, force_band};
                4'h6:    reg_rdata <= lock_cycles;
                default: reg_rdata <= '0;
            endcase
        end

endmodule
