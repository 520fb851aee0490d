// Digital back end of the converter: decision capture and alignment, gap
// correction to the 8-bit code, and one Bin-Reshaping estimator that serves
// stages 1 to 4 in turn. Stages 5 to 9 use fixed gaps. Run lets the estimator
// update the gaps at block ends, freeze holds every gap, and load writes the
// addressed gap from the write port.
module pipe_digital #(
    parameter int GAP_W      = 16,
    parameter int FRAC       = 6,
    parameter int BLOCK_LOG2 = 12,
    parameter int S_LOG2     = 8,
    parameter int K_LOG2     = 4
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
    localparam int Y_W = 18;
    localparam int X_W = 16;

    // design gaps in raw units times 2^FRAC: flip-around stages with
    // C1:C2 = 11:14 and beta = 0.52 on the budgeted OTA gain (50 dB in stages
    // 1 and 2, 55 dB after), which gives G = 1.775 in stages 1 and 2 and
    // 1.780 after
    function automatic logic [GAP_W-1:0] design_gap(input int k);
        case (k)
            1:       return 16'd22737;
            2:       return 16'd10733;
            3:       return 16'd5008;
            4:       return 16'd2307;
            5:       return 16'd1043;
            6:       return 16'd459;
            7:       return 16'd195;
            8:       return 16'd78;
            default: return 16'd28;
        endcase
    endfunction

    // an accepted block estimate lies within 8, 4, 3 and 2 raw units of the
    // published gap in stages 1 to 4
    localparam logic [4*GAP_W-1:0] WINDOWS = {16'd128, 16'd192, 16'd256, 16'd512};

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

    logic [9:0]            raw_held;
    logic signed [Y_W-1:0] y1_held, span_held;
    logic                  held_valid;

    always_ff @(posedge clk) begin
        if (rst) begin
            raw_held   <= '0;
            y1_held    <= '0;
            span_held  <= '0;
            held_valid <= 1'b0;
        end else begin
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
        logic signed [Y_W+1:0] doubled, reduced;

        assign doubled              = remainder[bit_index+1] <<< 1;
        assign reduced              = doubled - span_held;
        assign quotient[bit_index]  = !reduced[Y_W+1];
        assign remainder[bit_index] = quotient[bit_index] ? reduced : doubled;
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

    // fixed gaps of stages 5 to 9, each register twice as wide as its design
    // gap needs; a larger written value saturates
    for (genvar k = 5; k <= 9; k++) begin : fixed
        localparam int WIDTH = 16 - k;

        logic [WIDTH-1:0] gap;

        always_ff @(posedge clk) begin
            if (rst)
                gap <= WIDTH'(design_gap(k));
            else if (mode == LOAD && gap_write && gap_address == k)
                gap <= gap_data >> WIDTH != 0 ? '1 : WIDTH'(gap_data);
        end

        assign gaps[k] = GAP_W'(gap);
    end

    // input of the stage the estimator serves now
    logic [1:0]            stage_index;
    logic signed [Y_W-1:0] x_selected;

    assign x_selected = stage_x[stage_index + 1];

    logic [4:1][GAP_W-1:0] estimated_gaps;
    logic [K_LOG2-1:0]     origin;
    logic                  accepted, held;

    gap_estimator #(
        .GAP_W       (GAP_W),
        .X_W         (X_W),
        .S_LOG2      (S_LOG2),
        .K_LOG2      (K_LOG2),
        .BLOCK_LOG2  (BLOCK_LOG2),
        .DESIGN_GAPS ({design_gap(4), design_gap(3), design_gap(2), design_gap(1)}),
        .WINDOWS     (WINDOWS)
    ) estimator (
        .clk,
        .rst,
        .run          (mode == RUN),
        .sample_valid (aligned_valid),
        .x            (x_selected[X_W-1:0]),
        .in_range     (x_selected[Y_W-1:X_W] == 0),
        .decision     (aligned_raw[9 - stage_index]),
        .branch       (stage_index != 0 && aligned_raw[10 - stage_index]),
        .load         (mode == LOAD && gap_write && gap_address >= 1 && gap_address <= 4),
        .load_index   (2'(gap_address - 1)),
        .load_value   (gap_data),
        .stage_index,
        .origin,
        .gaps         (estimated_gaps),
        .settled,
        .accepted,
        .held
    );

    assign gaps[4:1] = estimated_gaps;

    always_comb begin
        gap_readback = '0;
        for (int k = 1; k <= 9; k++) if (gap_address == k) gap_readback = gaps[k];
    end
endmodule
