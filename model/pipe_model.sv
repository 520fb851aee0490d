// Real-number pipe: nine 1-bit stages and the final comparator with the
// chip's timing. Odd stages sample at the fall of clk and even stages and
// the final comparator at the rise; each decision settles DECISION_DELAY
// after its edge and holds for a full period. A stage's residue is
// vo = G*vi - d*step/2 + offset with d = +1 when D = 1 and d = -1 when D = 0.
`timescale 1ns / 1ps

module pipe_model #(
    parameter realtime DECISION_DELAY = 1ns
) (
    input  logic        clk,
    input  real         vin,
    output logic [10:1] d
);
    real gain      [1:9];
    real step      [1:9];
    real offset    [1:9];
    real threshold [1:10];
    real residue   [1:9];

    initial begin
        d = '0;
        for (int k = 1; k <= 9; k++) begin
            gain[k]    = 1.775;
            step[k]    = 0.8 * 0.775;
            offset[k]  = 0.0;
            residue[k] = 0.0;
        end
        for (int k = 1; k <= 10; k++) threshold[k] = 0.0;
    end

    task automatic set_stage(input int k, input real stage_gain, input real stage_step,
                             input real stage_offset);
        gain[k]   = stage_gain;
        step[k]   = stage_step;
        offset[k] = stage_offset;
    endtask

    task automatic set_threshold(input int k, input real value);
        threshold[k] = value;
    endtask

    // odd stages sample at the fall, even stages and the final comparator at
    // the rise, each from the residue its predecessor made at the other edge
    for (genvar k = 1; k <= 10; k++) begin : stage
        real  vi;
        logic decision;

        if (k == 1) begin : first
            always @(negedge clk) vi = vin;
        end else if (k % 2) begin : odd
            always @(negedge clk) vi = residue[k-1];
        end else begin : even
            always @(posedge clk) vi = residue[k-1];
        end

        always @(vi) begin
            decision = vi > threshold[k];
            if (k < 10) residue[k] = gain[k] * vi - (decision ? 0.5 : -0.5) * step[k] + offset[k];
            d[k] <= #(DECISION_DELAY) decision;
        end
    end
endmodule
