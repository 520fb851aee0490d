// Bin-Reshaping gap estimator that serves stages 4, 3, 2 and 1 in turn, one
// block of samples each. Over a block it follows the largest x_k with D_k = 0
// and the smallest with D_k = 1, and counts the sub-bin (half a bin) of each
// extreme and the three sub-bins outward of it, by the decision of the stage
// ahead, with the lowest level seen in each. The extreme's sub-bin is
// reshaped against the two next to it, with the sub-bin edges taken at those
// lowest levels, which gives each edge of the gap. An accepted estimate is
// kept for the block's origin in a shift ring with one entry per stage and
// origin, and the published gap is the mean over the stage's origins that
// hold one.
module gap_estimator #(
    parameter int GAP_W      = 16,
    parameter int X_W        = 16,
    parameter int S_LOG2     = 8,
    parameter int K_LOG2     = 4,
    parameter int BLOCK_LOG2 = 12,
    parameter int FIRST_LOG2 = 2,
    parameter int COUNT_W    = 8,
    parameter int MIN_COUNT  = 12,
    parameter int FLUSH      = 4,
    parameter logic [4*GAP_W-1:0] DESIGN_GAPS = '0,
    parameter logic [4*GAP_W-1:0] WINDOWS     = '0
) (
    input  logic                  clk,
    input  logic                  rst,
    input  logic                  run,
    input  logic                  sample_valid,
    input  logic [X_W-1:0]        x,
    input  logic                  in_range,
    input  logic                  decision,
    input  logic                  branch,
    input  logic                  load,
    input  logic [1:0]            load_index,
    input  logic [GAP_W-1:0]      load_value,
    output logic [1:0]            stage_index,
    output logic [K_LOG2-1:0]     origin,
    output logic [4:1][GAP_W-1:0] gaps,
    output logic [4:1]            settled,
    output logic                  accepted,
    output logic                  held
);
    localparam int K          = 1 << K_LOG2;
    localparam int RING       = 4 * K;
    localparam int HALF_LOG2  = S_LOG2 - 1;
    localparam int SUB_W      = X_W + 1 - HALF_LOG2;
    localparam int TOTAL_W    = COUNT_W + 2;
    localparam int DIVIDEND_W = TOTAL_W + S_LOG2;
    localparam int EDGES_W    = S_LOG2 + 5;
    localparam int EST_W      = SUB_W + S_LOG2 + 2;
    localparam int STORE_W    = 6;
    localparam int STORE_SHIFT = 4;
    localparam int ENTRY_W    = STORE_W;
    localparam logic [STORE_W-1:0] EMPTY = {1'b1, {(STORE_W-1){1'b0}}};
    localparam logic [COUNT_W-1:0] FULL = '1;

    // per side: sub-bins 0 (the extreme's) to 3 (outermost), each counted
    // for both decisions of the stage ahead, indexed {sub-bin, branch}
    typedef logic [8*COUNT_W-1:0] counts_t;

    // lowest level seen in each sub-bin, as its offset from the sub-bin's
    // lower edge; all ones while the sub-bin is empty
    typedef logic [4*HALF_LOG2-1:0] lowest_t;

    typedef struct packed {
        logic             seen;
        logic [SUB_W-1:0] extreme;
        counts_t          counts;
        lowest_t          lowest;
    } side_t;

    side_t below, above;

    // sub-bin of the sample; the origin moves by s/(2K) each block of a stage
    logic [X_W:0]     position;
    logic [SUB_W-1:0] sample_sub_bin;
    logic [HALF_LOG2-1:0] sample_offset;

    assign position       = {1'b0, x} + (X_W+1)'(4 << HALF_LOG2) - ((X_W+1)'(origin) << (HALF_LOG2 - K_LOG2));
    assign sample_sub_bin = position[X_W:HALF_LOG2];
    assign sample_offset  = position[HALF_LOG2-1:0];

    function automatic logic [COUNT_W-1:0] count_of(counts_t counts, logic [2:0] index);
        return counts[index * COUNT_W +: COUNT_W];
    endfunction

    function automatic counts_t single(logic [2:0] index);
        return counts_t'(1) << (index * COUNT_W);
    endfunction

    // each counter steps on its own and stops at full scale
    function automatic counts_t bump(counts_t counts, logic [2:0] index);
        counts_t next = counts;
        for (int field = 0; field < 8; field++)
            if (field == index && count_of(counts, 3'(field)) != FULL)
                next[field * COUNT_W +: COUNT_W] = count_of(counts, 3'(field)) + 1'b1;
        return next;
    endfunction

    function automatic logic [HALF_LOG2-1:0] lowest_of(lowest_t lowest, logic [1:0] index);
        return lowest[index * HALF_LOG2 +: HALF_LOG2];
    endfunction

    function automatic side_t count_sample(side_t side, logic [SUB_W-1:0] sub_bin, logic [HALF_LOG2-1:0] offset,
                                           logic branch_bit, logic gap_is_up);
        side_t next = side;
        logic signed [SUB_W:0] inward;
        logic [1:0] index;
        lowest_t    lowest;
        inward = gap_is_up ? $signed({1'b0, sub_bin}) - $signed({1'b0, side.extreme})
                           : $signed({1'b0, side.extreme}) - $signed({1'b0, sub_bin});
        index  = 2'(-inward);
        if (!side.seen || inward > 3) begin
            next.seen    = 1'b1;
            next.extreme = sub_bin;
            next.counts  = single({2'd0, branch_bit});
            next.lowest  = {{(3*HALF_LOG2){1'b1}}, offset};
        end else if (inward > 0) begin
            next.extreme = sub_bin;
            next.counts  = (side.counts << (inward[1:0] * 2 * COUNT_W)) | single({2'd0, branch_bit});
            lowest       = (side.lowest << (inward[1:0] * HALF_LOG2)) | lowest_t'((1 << (inward[1:0] * HALF_LOG2)) - 1);
            lowest[HALF_LOG2-1:0] = offset;
            next.lowest  = lowest;
        end else if (inward >= -3) begin
            next.counts = bump(side.counts, {index, branch_bit});
            if (offset < lowest_of(side.lowest, index)) begin
                lowest = side.lowest;
                lowest[index * HALF_LOG2 +: HALF_LOG2] = offset;
                next.lowest = lowest;
            end
        end
        return next;
    endfunction

    typedef enum logic [2:0] {
        FLUSHING, COUNTING, CHECKING, DIVIDING, DECIDING, ROTATING, AVERAGING, PUBLISHING
    } state_t;

    state_t                  state;
    logic [BLOCK_LOG2+FIRST_LOG2-1:0] block_count;
    logic                    block_done;

    // stage 1 sees the fewest samples in its edge bins (a quarter of stage
    // 4's on a full-scale input), so its blocks are 2^FIRST_LOG2 times longer
    assign block_done = &block_count[BLOCK_LOG2-1:0] && (stage_index != 0 || &block_count);
    logic [$clog2(RING)-1:0] step;

    // sample accumulation, one side a sample
    side_t counted;

    assign counted = count_sample(decision ? above : below, sample_sub_bin, sample_offset, branch, !decision);

    always_ff @(posedge clk) begin
        if (rst || state == FLUSHING || (state == COUNTING && !run)) begin
            below <= '0;
            above <= '0;
        end else if (state == COUNTING && run && sample_valid && in_range) begin
            if (decision) above <= counted;
            else          below <= counted;
        end
    end

    // block totals by sub-bin
    function automatic logic [TOTAL_W-1:0] total(counts_t counts, int sub_bin);
        return TOTAL_W'(count_of(counts, 3'(2 * sub_bin))) + count_of(counts, 3'(2 * sub_bin + 1));
    endfunction

    function automatic logic saturated(counts_t counts);
        logic any = 1'b0;
        for (int index = 0; index < 8; index++) any |= count_of(counts, 3'(index)) == FULL;
        return any;
    endfunction

    logic [3:0][TOTAL_W-1:0] below_total, above_total;

    for (genvar sub_bin = 0; sub_bin < 4; sub_bin++) begin : totals
        assign below_total[sub_bin] = total(below.counts, sub_bin);
        assign above_total[sub_bin] = total(above.counts, sub_bin);
    end

    logic counts_ok;

    assign counts_ok = below.seen && above.seen
                    && below_total[2] != 0 && above_total[1] != 0 && above_total[3] != 0
                    && below_total[1] + below_total[2] >= MIN_COUNT && below_total[2] + below_total[3] >= MIN_COUNT
                    && above_total[1] + above_total[2] >= MIN_COUNT && above_total[2] + above_total[3] >= MIN_COUNT
                    && !saturated(below.counts) && !saturated(above.counts);

    // ring of per-origin estimates in quarter raw units from the design gap;
    // the head is the entry of the current stage and origin
    logic [ENTRY_W-1:0] ring [RING];
    logic [ENTRY_W-1:0] head;
    logic               holds;

    assign head  = ring[0];
    assign holds = head != EMPTY;

    // shape of one branch on one side: the extreme's sub-bin, which is
    // partly covered, may not outgrow its neighbours, and sub-bins 1 and 2
    // share their samples as their spans from level to level do, within
    // about three standard deviations of the counts. The square root of the
    // pair's count n is taken as (n + 64)/16, its tangent at 64, which lies
    // above the root and is within a quarter of it from 16 to 256 samples.
    localparam int DEVIATION_W = COUNT_W + HALF_LOG2 + 5;

    logic [1:0]                check_step;
    logic                      check_side, check_branch;
    side_t                     checked;
    logic [3:0][COUNT_W-1:0]   sub_count;
    logic [COUNT_W:0]          pair_count;
    logic [HALF_LOG2:0]        inner_span, outer_span;
    logic [HALF_LOG2+1:0]      pair_span;
    logic [DEVIATION_W-1:0]    inner_share, pair_share, deviation_size, allowance;
    logic [COUNT_W-3:0]        root_bound;
    logic                      branch_ok;

    assign check_side   = check_step[1];
    assign check_branch = check_step[0];
    assign checked      = check_side ? above : below;

    for (genvar sub_bin = 0; sub_bin < 4; sub_bin++) begin : checked_counts
        assign sub_count[sub_bin] = count_of(checked.counts, {2'(sub_bin), check_branch});
    end

    // below the gap sub-bin j reaches up to the lowest level of sub-bin j-1,
    // above it up to the lowest level of sub-bin j+1
    assign inner_span = check_side
        ? (HALF_LOG2+1)'(1 << HALF_LOG2) + lowest_of(above.lowest, 2) - lowest_of(above.lowest, 1)
        : (HALF_LOG2+1)'(1 << HALF_LOG2) + lowest_of(below.lowest, 0) - lowest_of(below.lowest, 1);
    assign outer_span = check_side
        ? (HALF_LOG2+1)'(1 << HALF_LOG2) + lowest_of(above.lowest, 3) - lowest_of(above.lowest, 2)
        : (HALF_LOG2+1)'(1 << HALF_LOG2) + lowest_of(below.lowest, 1) - lowest_of(below.lowest, 2);
    assign pair_span  = inner_span + outer_span;
    assign pair_count = sub_count[1] + sub_count[2];

    assign inner_share    = DEVIATION_W'(sub_count[1]) * DEVIATION_W'(pair_span);
    assign pair_share     = DEVIATION_W'(pair_count) * DEVIATION_W'(inner_span);
    assign deviation_size = inner_share > pair_share ? inner_share - pair_share : pair_share - inner_share;
    assign root_bound     = (pair_count + 64) >> 4;
    assign allowance      = (DEVIATION_W'(root_bound) + (root_bound >> 1) + 2) * DEVIATION_W'(pair_span);

    assign branch_ok = sub_count[0] <= (COUNT_W+1)'({sub_count[1], 1'b0}) + 4
                    && sub_count[0] + sub_count[1] <= ((sub_count[2] + sub_count[3]) << 1) + 4
                    && deviation_size <= allowance;

    // serial divider, one quotient bit a cycle
    logic [DIVIDEND_W-1:0] dividend, quotient;
    logic [TOTAL_W-1:0]    divisor;
    logic [TOTAL_W:0]      remainder, partial;
    logic [$clog2(DIVIDEND_W+1)-1:0] divide_count;
    logic                  operation;
    logic                  fits;

    assign partial = {remainder[TOTAL_W-1:0], dividend[DIVIDEND_W-1]};
    assign fits    = partial >= {1'b0, divisor};

    task automatic start_divide(logic [DIVIDEND_W-1:0] top, logic [TOTAL_W-1:0] bottom);
        dividend     <= top;
        divisor      <= bottom;
        remainder    <= '0;
        quotient     <= '0;
        divide_count <= '0;
    endtask

    // Bin-Reshaping edges. Below the gap, sub-bins 1 and 2 span from the
    // lowest level of sub-bin 2 to that of sub-bin 0 and hold c1 + c2
    // samples, so the edge lies c0 times that span over c1 + c2 above the
    // lowest level of sub-bin 0. Above the gap, the same is measured down from
    // the lowest level of sub-bin 1, with the span up to sub-bin 3. Taking
    // the span and the start from levels, not from nominal bin edges, removes
    // most of the error of the uneven backend levels.
    logic [HALF_LOG2+1:0] below_span, above_span;

    assign below_span = (HALF_LOG2+2)'(2 << HALF_LOG2) + lowest_of(below.lowest, 0) - lowest_of(below.lowest, 2);
    assign above_span = (HALF_LOG2+2)'(2 << HALF_LOG2) + lowest_of(above.lowest, 3) - lowest_of(above.lowest, 1);

    // operands of the next division: 0 the edge below, 1 the edge above
    logic                    next_above;
    logic [3:0][TOTAL_W-1:0] next_totals;
    logic [DIVIDEND_W-1:0]   next_top;
    logic [TOTAL_W-1:0]      next_bottom;

    assign next_above  = state != CHECKING;
    assign next_totals = next_above ? above_total : below_total;
    assign next_top    = DIVIDEND_W'(next_totals[0]) * (next_above ? above_span : below_span);
    assign next_bottom = next_totals[1] + next_totals[2];

    logic [EDGES_W-1:0]      edge_sum;
    logic                    shape_ok;
    logic signed [EST_W-1:0] estimate, from_gap, from_design, referral;
    logic signed [EST_W-1:0] nominal, current;
    logic signed [EST_W-1:0] stored;
    logic                    in_window;
    logic [GAP_W-1:0]        window;

    assign nominal = $signed({{(EST_W-GAP_W){1'b0}}, DESIGN_GAPS[stage_index * GAP_W +: GAP_W]});
    assign current = $signed({{(EST_W-GAP_W){1'b0}}, gaps[stage_index + 1]});
    assign window  = WINDOWS[stage_index * GAP_W +: GAP_W];

    assign estimate = (($signed({{(EST_W-SUB_W){1'b0}}, above.extreme})
                      - $signed({{(EST_W-SUB_W){1'b0}}, below.extreme}) + 1) <<< HALF_LOG2)
                    + $signed({{(EST_W-HALF_LOG2){1'b0}}, lowest_of(above.lowest, 1)})
                    - $signed({{(EST_W-HALF_LOG2){1'b0}}, lowest_of(below.lowest, 0)})
                    - $signed({{(EST_W-EDGES_W){1'b0}}, edge_sum});
    assign from_gap    = estimate - current;
    assign from_design = estimate - nominal - referral;
    assign stored      = (from_design + (1 << (STORE_SHIFT - 1))) >>> STORE_SHIFT;
    assign in_window   = from_gap <= $signed({1'b0, window}) && from_gap >= -$signed({1'b0, window})
                      && stored < (1 << (STORE_W - 1)) && stored > -(1 << (STORE_W - 1));

    // A later gap's error moves both edges of this stage's gap: the edge
    // below the gap is read through D = 1 in stages k+1 to k+3 and the edge
    // above through D = 0, so every later estimated gap enters with weight 1.
    // The ring keeps estimates with the later gaps' distance from their design
    // values taken out, and a published gap takes it back in, so a change of
    // a later gap reaches the earlier ones at their next block end, whether
    // that block is accepted or not.
    always_comb begin
        referral = '0;
        for (int k = 2; k <= 4; k++)
            if (k > stage_index + 1)
                referral += $signed({{(EST_W-GAP_W){1'b0}}, gaps[k]})
                          - $signed({{(EST_W-GAP_W){1'b0}}, DESIGN_GAPS[(k - 1) * GAP_W +: GAP_W]});
    end

    // mean over the origins of the stage that hold an estimate
    logic signed [STORE_W+K_LOG2:0] sum;
    logic [K_LOG2:0]                holding;
    logic signed [STORE_W-1:0]      head_estimate;
    logic [STORE_W+K_LOG2:0]        sum_size;
    logic signed [GAP_W:0]          mean_offset;
    logic signed [EST_W-1:0]        published;

    assign head_estimate = $signed(head);
    assign sum_size      = sum < 0 ? -sum : sum;
    assign mean_offset   = sum < 0 ? -$signed({1'b0, quotient[GAP_W-1:0]}) : $signed({1'b0, quotient[GAP_W-1:0]});
    assign published     = nominal + mean_offset + referral;

    // block sequence
    always_ff @(posedge clk) begin
        accepted <= 1'b0;
        held     <= 1'b0;
        if (rst) begin
            state       <= FLUSHING;
            step        <= '0;
            block_count <= '0;
            stage_index <= 2'd3;
            origin      <= '0;
            check_step  <= '0;
            shape_ok    <= 1'b0;
            operation   <= '0;
            sum         <= '0;
            holding     <= '0;
            settled     <= '0;
            edge_sum    <= '0;
            start_divide('0, '0);
            for (int k = 1; k <= 4; k++) gaps[k] <= DESIGN_GAPS[(k - 1) * GAP_W +: GAP_W];
        end else begin
            if (load) begin
                gaps[load_index + 1] <= load_value;
                settled <= '0;
            end

            // the divider steps in every state; its users wait for divide_count
            if (divide_count != DIVIDEND_W) begin
                remainder    <= fits ? partial - {1'b0, divisor} : partial;
                quotient     <= {quotient[DIVIDEND_W-2:0], fits};
                dividend     <= dividend << 1;
                divide_count <= divide_count + 1'b1;
            end

            case (state)
                FLUSHING: begin
                    block_count <= block_count + 1'b1;
                    if (block_count == FLUSH - 1) begin
                        block_count <= '0;
                        state       <= COUNTING;
                    end
                end

                COUNTING: begin
                    if (!run) begin
                        block_count <= '0;
                    end else if (sample_valid) begin
                        block_count <= block_count + 1'b1;
                        if (block_done) begin
                            check_step <= '0;
                            shape_ok   <= counts_ok;
                            state      <= CHECKING;
                        end
                    end
                end

                CHECKING: begin
                    shape_ok   <= shape_ok && branch_ok;
                    check_step <= check_step + 1'b1;
                    if (&check_step) begin
                        operation <= '0;
                        edge_sum  <= '0;
                        start_divide(next_top, next_bottom);
                        state <= DIVIDING;
                    end
                end

                DIVIDING: if (divide_count == DIVIDEND_W) begin
                    operation <= operation + 1'b1;
                    edge_sum  <= edge_sum + EDGES_W'(quotient);
                    if (operation == 1'b1) state <= DECIDING;
                    else                   start_divide(next_top, next_bottom);
                end

                DECIDING: begin
                    if (run && shape_ok && in_window) begin
                        accepted <= 1'b1;
                    end else begin
                        held <= 1'b1;
                    end
                    step    <= '0;
                    sum     <= '0;
                    holding <= '0;
                    state   <= ROTATING;
                end

                ROTATING: begin
                    if (step[1:0] == 0 && holds) begin
                        sum     <= sum + head_estimate;
                        holding <= holding + 1'b1;
                    end
                    step <= step + 1'b1;
                    if (&step) state <= AVERAGING;
                end

                AVERAGING: begin
                    start_divide((DIVIDEND_W'(sum_size) << STORE_SHIFT) + (holding >> 1), TOTAL_W'(holding));
                    state <= PUBLISHING;
                end

                PUBLISHING: if (divide_count == DIVIDEND_W) begin
                    if (run && holding != 0) gaps[stage_index + 1] <= GAP_W'(published);
                    settled[stage_index + 1] <= holding == K;
                    if (stage_index == 0) origin <= origin + 1'b1;
                    stage_index <= stage_index == 0 ? 2'd3 : stage_index - 1'b1;
                    block_count <= '0;
                    state       <= FLUSHING;
                end

                default: state <= FLUSHING;
            endcase
        end
    end

    // the ring shifts once a step while rotating and once more to advance
    // to the next block's entry; a reset or load empties it
    always_ff @(posedge clk) begin
        if (rst || load) begin
            for (int entry = 0; entry < RING; entry++) ring[entry] <= EMPTY;
        end else if (state == ROTATING || (state == PUBLISHING && divide_count == DIVIDEND_W)) begin
            for (int entry = 0; entry < RING - 1; entry++) ring[entry] <= ring[entry + 1];
            ring[RING - 1] <= ring[0];
        end else if (state == DECIDING && run && shape_ok && in_window) begin
            ring[0] <= stored[STORE_W-1:0];
        end
    end
endmodule
