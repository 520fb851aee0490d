// Bin-Reshaping gap estimator for one stage. Over each block it tracks the
// largest x_k with D_k = 0 and the smallest with D_k = 1, and counts the
// samples in the edge bin and its outer neighbour on each side, each bin in
// two halves. At the block end the two edges are interpolated from the count
// ratios, the block estimate is checked, and an accepted one replaces the
// oldest of the last K estimates, whose mean is the published gap.
module gap_estimator #(
    parameter int GAP_W        = 16,
    parameter int Y_W          = 22,
    parameter int CNT_W        = 16,
    parameter int S_LOG2       = 8,
    parameter int K_LOG2       = 5,
    parameter int MIN_COUNT    = 4,
    parameter int WINDOW       = 768,
    parameter int TRACK_WINDOW = 128,
    parameter bit HALF_CHECK   = 1'b1,
    parameter logic [GAP_W-1:0] DESIGN_GAP = '0
) (
    input  logic                  clk,
    input  logic                  rst,
    input  logic                  run,
    input  logic                  sample_valid,
    input  logic signed [Y_W-1:0] x,
    input  logic                  decision,
    input  logic                  block_end,
    input  logic [K_LOG2-1:0]     origin_index,
    input  logic                  restart,
    input  logic                  later_settled,
    input  logic                  load,
    input  logic [GAP_W-1:0]      load_value,
    output logic [GAP_W-1:0]      gap,
    output logic                  settled,
    output logic                  updated,
    output logic                  held
);
    localparam int K      = 1 << K_LOG2;
    localparam int BIN_W  = Y_W - S_LOG2 + 1;
    localparam int DIV_W  = CNT_W + S_LOG2;
    localparam int SUM_W  = GAP_W + K_LOG2;
    localparam int EST_W  = Y_W + 4;

    typedef struct packed {
        logic             seen;
        logic [BIN_W-1:0] bin;
        logic [CNT_W-1:0] edge_low;
        logic [CNT_W-1:0] edge_high;
        logic [CNT_W-1:0] outer_low;
        logic [CNT_W-1:0] outer_high;
    } side_t;

    side_t below, above, below_next, above_next, below_held, above_held;

    // bin of the sample, one bin up so that it is never negative
    logic signed [Y_W:0] shifted, origin;
    logic [BIN_W-1:0]    bin;
    logic                upper_half;
    logic                in_range;

    assign origin     = $signed({{(Y_W+1-K_LOG2){1'b0}}, origin_index}) <<< (S_LOG2 - K_LOG2);
    assign shifted    = $signed({x[Y_W-1], x}) + $signed((Y_W+1)'(1 << S_LOG2)) - origin;
    assign bin        = BIN_W'(shifted >>> S_LOG2);
    assign upper_half = shifted[S_LOG2-1];
    assign in_range   = !shifted[Y_W];

    function automatic side_t count_sample(side_t side, logic [BIN_W-1:0] sample_bin,
                                           logic high_half, logic toward_gap_is_up);
        side_t next = side;
        logic [BIN_W-1:0] inward, outward;
        inward  = toward_gap_is_up ? side.bin + 1'b1 : side.bin - 1'b1;
        outward = toward_gap_is_up ? side.bin - 1'b1 : side.bin + 1'b1;
        if (!side.seen || (toward_gap_is_up ? sample_bin > inward : sample_bin < inward)) begin
            next            = '0;
            next.seen       = 1'b1;
            next.bin        = sample_bin;
            next.edge_low   = CNT_W'(!high_half);
            next.edge_high  = CNT_W'(high_half);
        end else if (sample_bin == inward) begin
            next.outer_low  = side.edge_low;
            next.outer_high = side.edge_high;
            next.bin        = sample_bin;
            next.edge_low   = CNT_W'(!high_half);
            next.edge_high  = CNT_W'(high_half);
        end else if (sample_bin == side.bin) begin
            if (high_half) next.edge_high = side.edge_high + 1'b1;
            else           next.edge_low  = side.edge_low + 1'b1;
        end else if (sample_bin == outward) begin
            if (high_half) next.outer_high = side.outer_high + 1'b1;
            else           next.outer_low  = side.outer_low + 1'b1;
        end
        return next;
    endfunction

    // sample accumulation
    always_comb begin
        below_next = below;
        above_next = above;
        if (run && sample_valid && in_range) begin
            if (decision) above_next = count_sample(above, bin, upper_half, 1'b0);
            else          below_next = count_sample(below, bin, upper_half, 1'b1);
        end
    end

    typedef enum logic [2:0] {IDLE, DIVIDE_BELOW, DIVIDE_ABOVE, DECIDE} state_t;
    state_t state;

    always_ff @(posedge clk) begin
        if (rst || restart || !run || (block_end && sample_valid)) begin
            below <= '0;
            above <= '0;
        end else begin
            below <= below_next;
            above <= above_next;
        end
    end

    // block totals and checks
    logic [CNT_W:0] edge_below, outer_below, edge_above, outer_above;
    logic           counts_ok, halves_ok, shape_ok;

    function automatic logic halves_match(logic [CNT_W-1:0] low, logic [CNT_W-1:0] high);
        logic [CNT_W:0] difference;
        difference = (low > high) ? low - high : high - low;
        return {difference, 1'b0} <= {1'b0, low} + high + 8;
    endfunction

    assign edge_below  = below_held.edge_low  + below_held.edge_high;
    assign outer_below = below_held.outer_low + below_held.outer_high;
    assign edge_above  = above_held.edge_low  + above_held.edge_high;
    assign outer_above = above_held.outer_low + above_held.outer_high;

    assign counts_ok = below_held.seen && above_held.seen
                    && edge_below >= MIN_COUNT && outer_below >= MIN_COUNT
                    && edge_above >= MIN_COUNT && outer_above >= MIN_COUNT;
    assign halves_ok = halves_match(below_held.outer_low, below_held.outer_high)
                    && halves_match(above_held.outer_low, above_held.outer_high);
    assign shape_ok  = edge_below <= {outer_below, 1'b0} + 4 && edge_above <= {outer_above, 1'b0} + 4;

    // serial divider for edge*s/outer
    logic [DIV_W-1:0] dividend, quotient;
    logic [CNT_W:0]   divisor;
    logic [CNT_W+2:0] remainder, partial;
    logic             fits;
    logic [$clog2(DIV_W+1)-1:0] steps;
    logic [DIV_W-1:0] fraction_below;

    assign partial = {remainder[CNT_W+1:0], dividend[DIV_W-1]};
    assign fits    = partial >= {2'b00, divisor};

    // averaging over the last K accepted estimates
    logic [GAP_W-1:0] history [K];
    logic [K_LOG2-1:0] oldest;
    logic [SUM_W-1:0] sum;
    logic [GAP_W-1:0] reference;
    logic [K_LOG2:0]  accepted;

    logic signed [EST_W-1:0] bin_span, estimate, from_reference, from_gap;
    logic                    in_window, tracking;

    assign gap = sum[SUM_W-1:K_LOG2];

    assign bin_span = $signed({{(EST_W-BIN_W){1'b0}}, above_held.bin})
                    - $signed({{(EST_W-BIN_W){1'b0}}, below_held.bin}) + 1;
    assign estimate = (bin_span <<< S_LOG2)
                    - $signed({{(EST_W-DIV_W){1'b0}}, fraction_below})
                    - $signed({{(EST_W-DIV_W){1'b0}}, quotient});
    assign from_reference = estimate - $signed({1'b0, reference});
    assign from_gap       = estimate - $signed({1'b0, gap});
    assign tracking       = accepted[K_LOG2];
    assign settled        = tracking;
    assign in_window = (from_reference <= WINDOW && from_reference >= -WINDOW)
                    && (!tracking || (from_gap <= TRACK_WINDOW && from_gap >= -TRACK_WINDOW));

    logic [GAP_W-1:0] start_gap;

    assign start_gap = rst ? DESIGN_GAP : load_value;

    always_ff @(posedge clk) begin
        updated <= 1'b0;
        held    <= 1'b0;
        if (rst || load) begin
            state     <= IDLE;
            for (int entry = 0; entry < K; entry++) history[entry] <= start_gap;
            sum       <= {start_gap, {K_LOG2{1'b0}}};
            reference <= start_gap;
            accepted  <= rst ? '0 : (K_LOG2+1)'(K);
            oldest    <= '0;
            below_held <= '0;
            above_held <= '0;
        end else begin
            if (!later_settled && !tracking) accepted <= '0;
            case (state)
                IDLE: if (run && block_end && sample_valid) begin
                    below_held <= below_next;
                    above_held <= above_next;
                    state      <= DIVIDE_BELOW;
                    steps      <= '0;
                end
                DIVIDE_BELOW, DIVIDE_ABOVE: begin
                    if (steps == 0) begin
                        if (!counts_ok || (HALF_CHECK && !(halves_ok && shape_ok))) begin
                            held  <= 1'b1;
                            state <= IDLE;
                        end
                        dividend  <= (state == DIVIDE_BELOW ? edge_below[CNT_W-1:0] : edge_above[CNT_W-1:0]) << S_LOG2;
                        divisor   <= state == DIVIDE_BELOW ? outer_below : outer_above;
                        remainder <= '0;
                        quotient  <= '0;
                        steps     <= steps + 1'b1;
                    end else begin
                        remainder <= fits ? partial - {2'b00, divisor} : partial;
                        quotient  <= {quotient[DIV_W-2:0], fits};
                        dividend <= dividend << 1;
                        if (steps == DIV_W) begin
                            steps <= '0;
                            if (state == DIVIDE_BELOW) state <= DIVIDE_ABOVE;
                            else                       state <= DECIDE;
                        end else begin
                            steps <= steps + 1'b1;
                        end
                    end
                    if (state == DIVIDE_ABOVE && steps == 0) fraction_below <= quotient;
                end
                DECIDE: begin
                    if (in_window) begin
                        history[oldest] <= estimate[GAP_W-1:0];
                        sum      <= sum - history[oldest] + estimate[GAP_W-1:0];
                        oldest   <= oldest + 1'b1;
                        if (!tracking && later_settled) accepted <= accepted + 1'b1;
                        updated  <= 1'b1;
                    end else begin
                        held <= 1'b1;
                    end
                    state <= IDLE;
                end
                default: state <= IDLE;
            endcase
        end
    end
endmodule
