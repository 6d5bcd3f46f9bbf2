// Flecal sequencer
`timescale 1ns / 1ps

module flecal_seq #(
    parameter int M = 256,
    parameter int WAIT_CLOCKS = 48
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] data,
    input  logic        load,
    input  logic        comp,
    output logic [11:0] bits,
    output logic        term,
    output logic [9:0]  sub,
    output logic [8:0]  trim,
    output logic        sense,
    output logic        store,
    output logic        swap,
    output logic        strobe,
    output logic        ready
);

    // searches, in order
    localparam logic [2:0] TRIM_FIRST  = 3'd0;
    localparam logic [2:0] TRIM_SECOND = 3'd1;
    localparam logic [2:0] OFFSET      = 3'd2;
    localparam logic [2:0] CARRY_11    = 3'd7;

    localparam logic [11:0] MID_CODE  = 12'd2048;
    localparam logic [9:0]  SUB_ZERO  = 10'd512;
    localparam logic [8:0]  TRIM_ZERO = 9'd256;
    localparam int          CLIP      = 320;

    // one comparison: store in state B, one guard clock, compare in state A, then the strobe
    localparam int STORE_CLOCKS   = 6;
    localparam int EXTRA_CLOCKS   = 8;
    localparam int GUARD_CLOCKS   = 1;
    localparam int COMPARE_CLOCKS = 6;

    typedef enum logic [1:0] {WAITING, SEARCHING, READY} stage_t;

    // state
    stage_t      stage, stage_n;
    logic [7:0]  wait_count, wait_count_n;
    logic [2:0]  search, search_n;
    logic [4:0]  tick, tick_n;
    logic        first, first_n;
    logic        tracking, tracking_n;
    logic [3:0]  sar_bit, sar_bit_n;
    logic [8:0]  result, result_n;
    // tracking counter and sum, sized for M comparisons of words up to 511
    localparam int COUNT_BITS = (M > 2) ? $clog2(M) : 1;
    localparam int SUM_BITS   = $clog2((M > 1 ? M : 2) * 512);
    logic [COUNT_BITS-1:0] track_count, track_count_n;
    logic [SUM_BITS-1:0]   track_sum, track_sum_n;
    logic [10:0] half_trim, half_trim_n;
    logic [8:0]  trim_word, trim_word_n;
    logic [10:0] half_offset, half_offset_n;
    logic [34:0] words, words_n;
    logic [11:0] data_reg, data_reg_n;

    // comparison timing of the present and the next state
    // The guard clock lets the comparator's sampling switches open before the code moves.
    logic [4:0] last_tick, store_end_n, compare_tick_n, last_tick_n;
    assign last_tick      = first ? 5'(STORE_CLOCKS + EXTRA_CLOCKS + GUARD_CLOCKS + COMPARE_CLOCKS)
                                  : 5'(STORE_CLOCKS + GUARD_CLOCKS + COMPARE_CLOCKS);
    assign store_end_n    = first_n ? 5'(STORE_CLOCKS + EXTRA_CLOCKS) : 5'(STORE_CLOCKS);
    assign compare_tick_n = store_end_n + 5'(GUARD_CLOCKS);
    assign last_tick_n    = compare_tick_n + 5'(COMPARE_CLOCKS);

    // the decision of the comparison under way
    logic [8:0] top_value;
    logic [8:0] trial;
    logic       below;
    assign top_value = (search <= TRIM_SECOND) ? 9'd511 : 9'd127;
    assign trial = tracking ? result : (result | (9'd1 << sar_bit));

    // a 1 from the comparator means "raise the word" only in the first trim order
    assign below = (search == TRIM_FIRST) ? comp : !comp;

    logic [8:0] next_result;
    always_comb begin
        next_result = result;
        if (!tracking) begin
            if (below)
                next_result = trial;
        end else if (below) begin
            if (result != top_value)
                next_result = result + 9'd1;
        end else if (result != 9'd0) begin
            next_result = result - 9'd1;
        end
    end

    // threshold in half steps: the rounded mean of the tracking steps
    logic        search_done;
    logic [10:0] half_result;
    always_comb begin
        if (M == 0) begin
            search_done = (sar_bit == 4'd0);
            half_result = {1'b0, next_result, 1'b1};
        end else begin
            search_done = tracking && (track_count == COUNT_BITS'(M - 1));
            half_result = 11'((2 * (track_sum + SUM_BITS'(result)) + M / 2) / (M == 0 ? 1 : M));
        end
    end

    logic signed [11:0] carry_half;
    logic signed [11:0] carry_word;
    assign carry_half = $signed({1'b0, half_result}) - $signed({1'b0, half_offset});
    assign carry_word = (carry_half + 12'sd1) >>> 1;

    // the trim word is the mean of both orders, held at its top instead of wrapping
    logic [11:0] trim_mean;
    logic [8:0]  trim_held;
    assign trim_mean = (12'(half_trim) + 12'(half_result) + 12'd2) >> 2;
    assign trim_held = (trim_mean > 12'd511) ? 9'd511 : trim_mean[8:0];

    // stored words saturate instead of wrapping
    logic [6:0] saturated;
    assign saturated = (carry_word > 12'sd63)   ? 7'd63
                     : (carry_word < -12'sd64)  ? 7'h40
                     : carry_word[6:0];

    // next state
    always_comb begin
        stage_n       = stage;
        wait_count_n  = wait_count;
        search_n      = search;
        tick_n        = tick;
        first_n       = first;
        tracking_n    = tracking;
        sar_bit_n     = sar_bit;
        result_n      = result;
        track_count_n = track_count;
        track_sum_n   = track_sum;
        half_trim_n   = half_trim;
        trim_word_n   = trim_word;
        half_offset_n = half_offset;
        words_n       = words;
        data_reg_n    = load ? data : data_reg;

        case (stage)
            WAITING: begin
                wait_count_n = wait_count + 8'd1;
                if (wait_count == 8'(WAIT_CLOCKS - 1))
                    stage_n = SEARCHING;
            end

            SEARCHING: begin
                tick_n = tick + 5'd1;
                if (tick == last_tick) begin
                    tick_n   = '0;
                    first_n  = 1'b0;
                    result_n = next_result;

                    if (tracking) begin
                        track_count_n = track_count + 1'b1;
                        track_sum_n   = track_sum + SUM_BITS'(result);
                    end else if (sar_bit != 4'd0) begin
                        sar_bit_n = sar_bit - 4'd1;
                    end else begin
                        tracking_n    = 1'b1;
                        track_count_n = '0;
                        track_sum_n   = '0;
                    end

                    if (search_done) begin
                        case (search)
                            TRIM_FIRST:  half_trim_n = half_result;
                            TRIM_SECOND: trim_word_n = trim_held;
                            OFFSET:      half_offset_n = half_result;
                            3'd3:        words_n[6:0]   = saturated;
                            3'd4:        words_n[13:7]  = saturated;
                            3'd5:        words_n[20:14] = saturated;
                            3'd6:        words_n[27:21] = saturated;
                            default:     words_n[34:28] = saturated;
                        endcase

                        tracking_n = 1'b0;
                        first_n    = 1'b1;
                        result_n   = '0;
                        if (search == CARRY_11) begin
                            stage_n = READY;
                        end else begin
                            search_n  = search + 3'd1;
                            sar_bit_n = (search + 3'd1 <= TRIM_SECOND) ? 4'd8 : 4'd6;
                        end
                    end
                end
            end

            default: ;
        endcase
    end

    // outputs of the next state
    logic [11:0] bits_n;
    logic        term_n, sense_n, store_n, swap_n, strobe_n, ready_n;
    logic [9:0]  sub_n;
    logic [8:0]  trim_n;
    logic        phase_a;
    logic [8:0]  trial_n;
    logic [11:0] code_b;

    assign phase_a = tick_n >= compare_tick_n;
    assign trial_n = tracking_n ? result_n : (result_n | (9'd1 << sar_bit_n));

    // carry codes near mid-scale: state B is X, state A is X + 1
    assign code_b = (search_n == 3'd3) ? 12'd2175
                  : (search_n == 3'd4) ? 12'd2303
                  : (search_n == 3'd5) ? 12'd2559
                  : (search_n == 3'd6) ? 12'd3071
                  : 12'd2047;

    // sub-ladder word: the words of the calibrated bits that a code holds, clipped
    logic [11:0] corrected_code;
    logic [4:0]  calibrated;
    logic signed [11:0] term_7, term_8, term_9, term_10, term_11, total, clipped;
    logic [9:0]  corrected;
    assign corrected_code = (stage_n == READY) ? data_reg_n : code_b;
    assign calibrated = (stage_n == READY) ? 5'b11111
                      : {search_n > 3'd7, search_n > 3'd6, search_n > 3'd5, search_n > 3'd4, search_n > 3'd3};
    assign term_7  = (corrected_code[7]  && calibrated[0]) ? 12'($signed(words_n[6:0]))   : 12'sd0;
    assign term_8  = (corrected_code[8]  && calibrated[1]) ? 12'($signed(words_n[13:7]))  : 12'sd0;
    assign term_9  = (corrected_code[9]  && calibrated[2]) ? 12'($signed(words_n[20:14])) : 12'sd0;
    assign term_10 = (corrected_code[10] && calibrated[3]) ? 12'($signed(words_n[27:21])) : 12'sd0;
    assign term_11 = (corrected_code[11] && calibrated[4]) ? 12'($signed(words_n[34:28])) : 12'sd0;
    assign total   = term_7 + term_8 + term_9 + term_10 + term_11;
    assign clipped = (total > 12'(CLIP)) ? 12'(CLIP) : (total < -12'(CLIP)) ? -12'(CLIP) : total;
    assign corrected = 10'($signed({2'b0, SUB_ZERO}) + clipped);

    // sub-ladder word of a trial, offset-binary around zero correction
    logic [9:0] trial_sub;
    assign trial_sub = 10'(SUB_ZERO + 10'(trial_n) - 10'd64);

    always_comb begin
        bits_n   = MID_CODE;
        term_n   = 1'b0;
        sub_n    = SUB_ZERO;
        trim_n   = trim_word_n;
        sense_n  = 1'b0;
        store_n  = 1'b0;
        swap_n   = 1'b0;
        strobe_n = 1'b0;
        ready_n  = 1'b0;

        case (stage_n)
            SEARCHING: begin
                store_n  = tick_n < store_end_n;
                strobe_n = (tick_n == last_tick_n);
                if (search_n <= TRIM_SECOND) begin
                    sense_n = 1'b1;
                    trim_n  = trial_n;
                    swap_n  = (search_n == TRIM_FIRST) ? !phase_a : phase_a;
                end else if (search_n == OFFSET) begin
                    if (phase_a)
                        sub_n = trial_sub;
                end else if (!phase_a) begin
                    bits_n = code_b;
                    term_n = 1'b1;
                    sub_n  = corrected;
                end else begin
                    bits_n = code_b + 12'd1;
                    sub_n  = trial_sub;
                end
            end

            READY: begin
                ready_n = 1'b1;
                bits_n  = data_reg_n;
                sub_n   = corrected;
            end

            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage       <= WAITING;
            wait_count  <= '0;
            search      <= TRIM_FIRST;
            tick        <= '0;
            first       <= 1'b1;
            tracking    <= 1'b0;
            sar_bit     <= 4'd8;
            result      <= '0;
            track_count <= '0;
            track_sum   <= '0;
            half_trim   <= '0;
            trim_word   <= TRIM_ZERO;
            half_offset <= '0;
            words       <= '0;
            data_reg    <= MID_CODE;
            bits        <= MID_CODE;
            term        <= 1'b0;
            sub         <= SUB_ZERO;
            trim        <= TRIM_ZERO;
            sense       <= 1'b0;
            store       <= 1'b0;
            swap        <= 1'b0;
            strobe      <= 1'b0;
            ready       <= 1'b0;
        end else begin
            stage       <= stage_n;
            wait_count  <= wait_count_n;
            search      <= search_n;
            tick        <= tick_n;
            first       <= first_n;
            tracking    <= tracking_n;
            sar_bit     <= sar_bit_n;
            result      <= result_n;
            track_count <= track_count_n;
            track_sum   <= track_sum_n;
            half_trim   <= half_trim_n;
            trim_word   <= trim_word_n;
            half_offset <= half_offset_n;
            words       <= words_n;
            data_reg    <= data_reg_n;
            bits        <= bits_n;
            term        <= term_n;
            sub         <= sub_n;
            trim        <= trim_n;
            sense       <= sense_n;
            store       <= store_n;
            swap        <= swap_n;
            strobe      <= strobe_n;
            ready       <= ready_n;
        end
    end

endmodule
