// Gap correction y_k = D_k*2^(10-k) + y_(k+1) - g_k*D_k from stage 9 to 1,
// the span S_1 = 1024 - sum(g_k) and the stage inputs x_k of the estimators.
// Every value is fixed point with FRAC fractional bits. Purely combinational;
// the caller registers the outputs.
module gap_correct #(
    parameter int GAP_W = 16,
    parameter int FRAC  = 6,
    parameter int Y_W   = 22
) (
    input  logic [9:0]                    raw,
    input  logic [9:1][GAP_W-1:0]         gaps,
    output logic signed [4:1][Y_W-1:0]    stage_x,
    output logic signed [Y_W-1:0]         y1,
    output logic signed [Y_W-1:0]         span
);
    logic signed [Y_W-1:0] partial [1:10];
    logic signed [Y_W-1:0] gap_sum [0:9];

    assign partial[10] = Y_W'(raw[0]) <<< FRAC;
    assign gap_sum[0]  = '0;

    for (genvar k = 9; k >= 1; k--) begin : stage
        logic signed [Y_W-1:0] x_k, gap_k;

        assign gap_k      = $signed({{(Y_W-GAP_W){1'b0}}, gaps[k]});
        // y_(k+1) stays within 0 to 2^(10-k) raw units while every gap is below
        // its stage weight, so D_k only sets a bit
        assign x_k        = partial[k+1] | (raw[10-k] ? (Y_W'(1) <<< (10 - k + FRAC)) : Y_W'(0));
        assign partial[k] = raw[10-k] ? x_k - gap_k : x_k;
        assign gap_sum[k] = gap_sum[k-1] + gap_k;

        if (k <= 4) begin : watched
            assign stage_x[k] = x_k;
        end
    end

    assign y1   = partial[1];
    assign span = (Y_W'(1024) <<< FRAC) - gap_sum[9];
endmodule
