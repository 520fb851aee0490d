// Digital back end of the converter: decision capture and alignment, gap
// correction to the 8-bit code, and Bin-Reshaping estimators for stages 1 to
// 4. Stages 5 to 9 use fixed gaps. In run mode the estimators update the gaps
// at block ends, in freeze mode every gap is held, and in load mode the gap
// write port sets a gap together with the reference of its estimator.
module pipe_digital #(
    parameter int GAP_W      = 16,
    parameter int FRAC       = 6,
    parameter int BLOCK_LOG2 = 12,
    parameter int S_LOG2     = 8,
    parameter int K_LOG2     = 5,
    parameter bit HALF_CHECK = 1'b1
) (
    input  logic             clk,
    input  logic             rst,
    input  logic [10:1]      d,
    input  logic [1:0]       mode,
    input  logic             gap_write,
    input  logic [3:0]       gap_address,
    input  logic [GAP_W-1:0] gap_data,
    output logic [GAP_W-1:0] gap_readback,
    output logic [9:1][GAP_W-1:0] gaps,
    output logic [9:0]       raw,
    output logic [7:0]       code,
    output logic             code_valid,
    output logic [4:1]       settled
);
    localparam logic [1:0] RUN = 2'd0, FREEZE = 2'd1, LOAD = 2'd2;
    localparam int Y_W = 22;

    // design gaps at G = 1.775, raw units times 2^FRAC
    function automatic logic [GAP_W-1:0] design_gap(input int k);
        case (k)
            1:       return 16'd22993;
            2:       return 16'd10877;
            3:       return 16'd5090;
            4:       return 16'd2348;
            5:       return 16'd1063;
            6:       return 16'd469;
            7:       return 16'd199;
            8:       return 16'd80;
            default: return 16'd29;
        endcase
    endfunction

    // acquisition window around the reference gap: the gain spread of 1.775
    // to 1.785 plus the scatter of single block estimates
    function automatic int window(input int k);
        case (k)
            1:       return 16 * 64;
            2:       return 8 * 64;
            default: return 4 * 64;
        endcase
    endfunction

    localparam int TRACK_WINDOW = 128;
    localparam int MIN_COUNT    = 4;

    // capture and align
    logic [9:0] aligned_raw;
    logic       aligned_valid;

    pipe_align align (
        .clk, .rst, .d,
        .raw   (aligned_raw),
        .valid (aligned_valid)
    );

    // correction
    logic signed [4:1][Y_W-1:0] stage_x;
    logic signed [Y_W-1:0]      y1, span;

    gap_correct #(.GAP_W(GAP_W), .FRAC(FRAC), .Y_W(Y_W)) correct (
        .raw     (aligned_raw),
        .gaps,
        .stage_x,
        .y1,
        .span
    );

    logic signed [4:1][Y_W-1:0] x_held;
    logic [9:0]                 raw_held;
    logic signed [Y_W-1:0]      y1_held, span_held;
    logic                       held_valid;

    always_ff @(posedge clk) begin
        if (rst) begin
            x_held     <= '0;
            raw_held   <= '0;
            y1_held    <= '0;
            span_held  <= '0;
            held_valid <= 1'b0;
        end else begin
            x_held     <= stage_x;
            raw_held   <= aligned_raw;
            y1_held    <= y1;
            span_held  <= span;
            held_valid <= aligned_valid;
        end
    end

    // code = floor(256*y1/S1), clamped to 0..255, by restoring division
    logic [7:0]            quotient, code_next;
    logic signed [Y_W+1:0] remainder [8:0];

    assign remainder[8] = {{2{y1_held[Y_W-1]}}, y1_held};

    for (genvar bit_index = 7; bit_index >= 0; bit_index--) begin : divide
        logic signed [Y_W+1:0] doubled;

        assign doubled              = remainder[bit_index+1] <<< 1;
        assign quotient[bit_index]  = doubled >= span_held;
        assign remainder[bit_index] = quotient[bit_index] ? doubled - span_held : doubled;
    end

    assign code_next = (y1_held <= 0)         ? 8'd0
                     : (y1_held >= span_held) ? 8'd255
                     : quotient;

    always_ff @(posedge clk) begin
        if (rst) begin
            code       <= '0;
            raw        <= '0;
            code_valid <= 1'b0;
        end else begin
            code       <= code_next;
            raw        <= raw_held;
            code_valid <= held_valid;
        end
    end

    // block timing shared by the estimators
    logic [BLOCK_LOG2-1:0] block_count;
    logic [K_LOG2-1:0]     origin_index;
    logic                  block_end;
    logic                  running;

    assign running   = mode == RUN;
    assign block_end = &block_count;

    always_ff @(posedge clk) begin
        if (rst || !running) begin
            block_count  <= '0;
            origin_index <= rst ? '0 : origin_index;
        end else if (held_valid) begin
            block_count <= block_count + 1'b1;
            if (block_end) origin_index <= origin_index + 1'b1;
        end
    end

    // fixed gaps of stages 5 to 9
    logic [9:5][GAP_W-1:0] fixed_gaps;

    always_ff @(posedge clk) begin
        if (rst) begin
            for (int k = 5; k <= 9; k++) fixed_gaps[k] <= design_gap(k);
        end else if (mode == LOAD && gap_write && gap_address >= 5 && gap_address <= 9) begin
            fixed_gaps[gap_address] <= gap_data;
        end
    end

    // a stage's block restarts when a later gap moves; the stretch covers the
    // two cycles of samples already corrected with the old gap
    logic [9:1][GAP_W-1:0] gaps_before;
    logic [9:1]            moved;
    logic [4:1]            later_moved;
    logic [4:1][2:0]       restart_stretch;

    always_ff @(posedge clk) begin
        if (rst) for (int k = 1; k <= 9; k++) gaps_before[k] <= design_gap(k);
        else     gaps_before <= gaps;
    end

    always_comb begin
        for (int k = 1; k <= 9; k++) moved[k] = gaps[k] != gaps_before[k];
        later_moved[4] = |moved[9:5];
        for (int k = 3; k >= 1; k--) later_moved[k] = later_moved[k+1] | moved[k+1];
    end

    always_ff @(posedge clk) begin
        for (int k = 1; k <= 4; k++) begin
            if (rst)                restart_stretch[k] <= '0;
            else if (later_moved[k]) restart_stretch[k] <= 3'b111;
            else                    restart_stretch[k] <= restart_stretch[k] >> 1;
        end
    end

    // estimators of stages 1 to 4
    genvar k;
    for (k = 1; k <= 4; k++) begin : estimator
        logic later_settled;
        logic updated, held;

        if (k == 4) begin : last
            assign later_settled = 1'b1;
        end else begin : chained
            assign later_settled = &settled[4:k+1];
        end

        gap_estimator #(
            .GAP_W        (GAP_W),
            .Y_W          (Y_W),
            .S_LOG2       (S_LOG2),
            .K_LOG2       (K_LOG2),
            .MIN_COUNT    (MIN_COUNT),
            .WINDOW       (window(k)),
            .TRACK_WINDOW (TRACK_WINDOW),
            .HALF_CHECK   (HALF_CHECK),
            .DESIGN_GAP   (design_gap(k))
        ) stage (
            .clk,
            .rst,
            .run           (running),
            .sample_valid  (held_valid),
            .x             (x_held[k]),
            .decision      (raw_held[10-k]),
            .block_end,
            .origin_index,
            .restart       (restart_stretch[k][0] || later_moved[k]),
            .later_settled,
            .load          (mode == LOAD && gap_write && gap_address == k),
            .load_value    (gap_data),
            .gap           (gaps[k]),
            .settled       (settled[k]),
            .updated,
            .held
        );
    end

    assign gaps[9:5] = fixed_gaps;

    always_comb begin
        gap_readback = '0;
        for (int k = 1; k <= 9; k++) if (gap_address == k) gap_readback = gaps[k];
    end
endmodule
