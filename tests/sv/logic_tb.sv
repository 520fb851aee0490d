// Self-checking bench of pipe_digital on the real-number pipe model.
// Select cases with +case=NAME (repeatable names joined by commas) or run
// them all; the last line is "failures = N".
`timescale 1ns / 1ps

module logic_tb;
    parameter bit HALF_CHECK = 1'b1;

    localparam realtime PERIOD = 50ns;
    localparam int      BLOCK  = 4096;
    localparam int      K      = 32;
    localparam real     CAP_RATIO = 11.0 / 14.0;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    real         vin = 0.0;
    logic [10:1] d;
    logic [1:0]  mode = 2'd1;
    logic        gap_write = 1'b0;
    logic [3:0]  gap_address = '0;
    logic [15:0] gap_data = '0;

    wire [15:0]      gap_readback;
    wire [9:1][15:0] gaps;
    wire [9:0]       raw;
    wire [7:0]       code;
    wire             code_valid;
    wire [4:1]       settled;

    localparam logic [1:0] RUN = 2'd0, FREEZE = 2'd1, LOAD = 2'd2;

    always #(PERIOD / 2) clk = ~clk;

    pipe_model model (.clk, .vin, .d);

    pipe_digital #(.HALF_CHECK(HALF_CHECK)) dut (
        .clk, .rst, .d, .mode, .gap_write, .gap_address, .gap_data,
        .gap_readback, .gaps, .raw, .code, .code_valid, .settled
    );

    int    failures = 0;
    string selected = "";
    real   truth [1:9];
    real   spans [1:10];

    // bookkeeping of block outcomes, per stage
    int updates [1:4];
    int holds   [1:4];

    for (genvar k = 1; k <= 4; k++) begin : watch
        always @(posedge clk) begin
            if (dut.estimator[k].stage.updated) updates[k]++;
            if (dut.estimator[k].stage.held)    holds[k]++;
        end
    end

    task automatic clear_outcomes();
        for (int k = 1; k <= 4; k++) begin
            updates[k] = 0;
            holds[k]   = 0;
        end
    endtask

    function automatic bit wanted(string name);
        if (selected == "") return 1'b1;
        for (int start = 0; start + name.len() <= selected.len(); start++)
            if (selected.substr(start, start + name.len() - 1) == name) return 1'b1;
        return 1'b0;
    endfunction

    task automatic check(string what, bit ok);
        $display("  %-58s %s", what, ok ? "pass" : "MISS");
        if (!ok) failures++;
    endtask

    // model stages: flip-around MDAC with C1:C2 = 11:14 and loop factor F
    task automatic set_pipe(real stage_gain);
        real factor;
        factor = stage_gain / (1.0 + CAP_RATIO);
        for (int k = 1; k <= 9; k++)
            model.set_stage(k, stage_gain, 0.8 * CAP_RATIO * factor, 0.0);
        spans[10] = 2.0;
        for (int k = 9; k >= 1; k--) begin
            truth[k] = 2.0 ** (10 - k) - model.step[k] * spans[k+1] / 0.8;
            if (k > 1) spans[k] = model.gain[k] * spans[k+1];
        end
        spans[1] = model.gain[1] * spans[2];
    endtask

    function automatic real gap_raw(int k);
        return gaps[k] / 64.0;
    endfunction

    // stage k's own boundary error: its gap error less the errors of later
    // estimated gaps that differ between the two edges of its gap
    function automatic real boundary_error(int k);
        real top, bottom, error;
        logic top_decision, bottom_decision;
        error  = gap_raw(k) - truth[k];
        top    =  model.step[k] / 2.0;
        bottom = -model.step[k] / 2.0;
        for (int j = k + 1; j <= 9; j++) begin
            top_decision    = top > 0.0;
            bottom_decision = bottom > 0.0;
            if (j <= 4) error -= (real'(top_decision) - real'(bottom_decision)) * (gap_raw(j) - truth[j]);
            top    = model.gain[j] * top    - (top_decision    ? 0.5 : -0.5) * model.step[j];
            bottom = model.gain[j] * bottom - (bottom_decision ? 0.5 : -0.5) * model.step[j];
        end
        return error;
    endfunction

    task automatic reset_logic();
        @(posedge clk);
        rst  <= 1'b1;
        mode <= FREEZE;
        repeat (3) @(posedge clk);
        rst <= 1'b0;
        @(posedge clk);
    endtask

    task automatic load_gaps(int first, int last);
        @(posedge clk);
        mode <= LOAD;
        for (int k = first; k <= last; k++) begin
            gap_write   <= 1'b1;
            gap_address <= 4'(k);
            gap_data    <= 16'($rtoi(truth[k] * 64.0 + 0.5));
            @(posedge clk);
        end
        gap_write <= 1'b0;
        mode      <= FREEZE;
        @(posedge clk);
    endtask

    task automatic start_run();
        @(posedge clk);
        mode <= RUN;
    endtask

    // inputs, one sample a clock; the model samples vin at the fall
    task automatic ramp_blocks(int blocks, real low = -0.399, real high = 0.399);
        real phase;
        for (int block = 0; block < blocks; block++) begin
            phase = (block * 0.6180339887) - $floor(block * 0.6180339887);
            for (int i = 0; i < BLOCK; i++) begin
                @(posedge clk);
                if (block % 2) vin = high - (high - low) * (i + phase) / BLOCK;
                else           vin = low + (high - low) * (i + phase) / BLOCK;
            end
        end
    endtask

    task automatic constant_blocks(int blocks, real level);
        for (int i = 0; i < blocks * BLOCK; i++) begin
            @(posedge clk);
            vin = level;
        end
    endtask

    int unsigned lcg_state = 32'd12345;

    function automatic real uniform();
        lcg_state = lcg_state * 32'd1664525 + 32'd1013904223;
        return (lcg_state >> 8) / 16777216.0;
    endfunction

    task automatic two_level_blocks(int blocks);
        real magnitude;
        for (int i = 0; i < blocks * BLOCK; i++) begin
            @(posedge clk);
            magnitude = 0.14 + 0.04 * uniform();
            vin = (uniform() < 0.5) ? -magnitude : magnitude;
        end
    endtask

    // static scene: a full-scale ramp of 3696 pixels and a flat patch of 400
    // pixels 4 raw units below stage 1's threshold
    task automatic patch_blocks(int blocks, real patch_level);
        int ramp_index;
        for (int block = 0; block < blocks; block++) begin
            ramp_index = 0;
            for (int i = 0; i < BLOCK; i++) begin
                @(posedge clk);
                if (i >= 1800 && i < 2200) begin
                    vin = patch_level;
                end else begin
                    vin = -0.399 + 0.798 * (ramp_index + 0.5) / (BLOCK - 400);
                    ramp_index++;
                end
            end
        end
    endtask

    task automatic idle_cycles(int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    // cases
    task automatic case_converge(real stage_gain, string name);
        real error, own;
        $display("case %s: G = %.3f in every stage, estimators from reset", name, stage_gain);
        set_pipe(stage_gain);
        reset_logic();
        load_gaps(5, 9);
        start_run();
        clear_outcomes();
        ramp_blocks(4 * K + 16);
        for (int k = 1; k <= 4; k++) begin
            error = gap_raw(k) - truth[k];
            own   = boundary_error(k);
            $display("  g%0d = %8.3f  exact %8.3f  error %+6.3f  boundary error %+6.3f  updates %0d holds %0d",
                     k, gap_raw(k), truth[k], error, own, updates[k], holds[k]);
        end
        for (int k = 1; k <= 4; k++)
            check($sformatf("g%0d boundary error within 0.2 raw", k), boundary_error(k) <= 0.2 && boundary_error(k) >= -0.2);
        for (int k = 1; k <= 4; k++)
            check($sformatf("g%0d within 0.2 raw of exact", k), gap_raw(k) - truth[k] <= 0.2 && gap_raw(k) - truth[k] >= -0.2);
        check("every estimator settled", settled == 4'b1111);
    endtask

    task automatic converged_start(real stage_gain);
        set_pipe(stage_gain);
        reset_logic();
        load_gaps(1, 9);
        start_run();
        clear_outcomes();
    endtask

    task automatic case_dark();
        logic [143:0] previous;
        $display("case dark: constant input at -0.395 V for 4 blocks");
        converged_start(1.775);
        previous = gaps;
        constant_blocks(4, -0.395);
        for (int k = 1; k <= 4; k++)
            check($sformatf("g%0d held (%0d holds, %0d updates)", k, holds[k], updates[k]),
                  gaps[k] == previous[(k-1)*16 +: 16] && updates[k] == 0);
    endtask

    task automatic case_two_level();
        logic [143:0] previous;
        $display("case two_level: random pixels at +-0.14 to 0.18 V for %0d blocks", K + 8);
        converged_start(1.775);
        previous = gaps;
        two_level_blocks(K + 8);
        for (int k = 1; k <= 4; k++)
            check($sformatf("g%0d kept within 0.2 raw (moved %+.3f, %0d holds)", k,
                            (real'(gaps[k]) - real'(previous[(k-1)*16 +: 16])) / 64.0, holds[k]),
                  (real'(gaps[k]) - real'(previous[(k-1)*16 +: 16])) / 64.0 <= 0.2 && (real'(gaps[k]) - real'(previous[(k-1)*16 +: 16])) / 64.0 >= -0.2);
    endtask

    task automatic case_one_sided();
        int estimates, bad;
        real estimate;
        $display("case one_sided: one block above stage 1's threshold, then full ramps");
        converged_start(1.775);
        ramp_blocks(1, 0.002, 0.399);
        idle_cycles(200);
        check($sformatf("stage 1 held the one-sided block (%0d holds)", holds[1]), holds[1] == 1 && updates[1] == 0);
        clear_outcomes();
        estimates = 0;
        bad = 0;
        fork
            ramp_blocks(4);
            repeat (4 * BLOCK) begin
                @(posedge clk);
                if (dut.estimator[1].stage.updated) begin
                    estimate = $signed(dut.estimator[1].stage.estimate) / 64.0;
                    estimates++;
                    if (estimate - truth[1] > 2.0 || estimate - truth[1] < -2.0) bad++;
                end
            end
        join
        idle_cycles(200);
        check($sformatf("stage 1 crossed: %0d block estimates, %0d off by over 2 raw", estimates, bad),
              estimates >= 3 && bad == 0);
        check("g1 within 0.2 raw of exact", gap_raw(1) - truth[1] <= 0.2 && gap_raw(1) - truth[1] >= -0.2);
    endtask

    task automatic case_reset();
        logic unknown;
        int estimates, bad;
        real estimate;
        $display("case reset: reset half way through a block, reload, four more blocks");
        converged_start(1.775);
        fork
            ramp_blocks(1);
            begin
                idle_cycles(BLOCK / 2);
                rst <= 1'b1;
                repeat (3) @(posedge clk);
                rst <= 1'b0;
            end
        join
        @(posedge clk);
        unknown = (^{gaps, raw, code, code_valid, settled, gap_readback}) === 1'bx;
        if (unknown) $display("  after reset: gaps %h raw %b code %b valid %b settled %b readback %h",
                              gaps, raw, code, code_valid, settled, gap_readback);
        check("no unknown output after the reset", !unknown);
        check("gaps back at design values",
              gaps[1] == dut.design_gap(1) && gaps[2] == dut.design_gap(2)
              && gaps[3] == dut.design_gap(3) && gaps[4] == dut.design_gap(4));
        load_gaps(1, 9);
        start_run();
        clear_outcomes();
        estimates = 0;
        bad = 0;
        fork
            ramp_blocks(4);
            repeat (4 * BLOCK) begin
                @(posedge clk);
                for (int k = 1; k <= 4; k++) begin
                    if (k == 1 && dut.estimator[1].stage.updated) estimate = $signed(dut.estimator[1].stage.estimate) / 64.0;
                    else if (k == 2 && dut.estimator[2].stage.updated) estimate = $signed(dut.estimator[2].stage.estimate) / 64.0;
                    else if (k == 3 && dut.estimator[3].stage.updated) estimate = $signed(dut.estimator[3].stage.estimate) / 64.0;
                    else if (k == 4 && dut.estimator[4].stage.updated) estimate = $signed(dut.estimator[4].stage.estimate) / 64.0;
                    else continue;
                    estimates++;
                    if (estimate - truth[k] > 2.0 || estimate - truth[k] < -2.0) bad++;
                end
            end
        join
        check($sformatf("after reset: %0d block estimates, %0d off by over 2 raw", estimates, bad),
              estimates >= 12 && bad == 0);
        for (int k = 1; k <= 4; k++)
            check($sformatf("g%0d within 0.2 raw of exact", k), gap_raw(k) - truth[k] <= 0.2 && gap_raw(k) - truth[k] >= -0.2);
    endtask

    task automatic case_patch();
        real patch_level, lsb, moved;
        $display("case patch: static scene with a 400-pixel flat patch, %0d blocks, halves check %s",
                 K + 8, HALF_CHECK ? "on" : "off");
        converged_start(1.775);
        // 4 raw units of y_2 below the threshold, as a stage 1 input
        patch_level = -4.0 / spans[2] * 0.8 / model.gain[1];
        lsb = spans[1] / 256.0;
        patch_blocks(K + 8, patch_level);
        moved = gap_raw(1) - truth[1];
        $display("  g1 moved %+.3f raw (1 LSB = %.3f raw), %0d updates, %0d holds", moved, lsb, updates[1], holds[1]);
        check("g1 within 1 LSB", moved <= lsb && moved >= -lsb);
    endtask

    initial begin
        if (!$value$plusargs("case=%s", selected)) selected = "";
        rst = 1'b1;
        repeat (4) @(posedge clk);
        if (wanted("converge_1775")) case_converge(1.775, "converge_1775");
        if (wanted("converge_1785")) case_converge(1.785, "converge_1785");
        if (wanted("dark"))          case_dark();
        if (wanted("two_level"))     case_two_level();
        if (wanted("one_sided"))     case_one_sided();
        if (wanted("reset"))         case_reset();
        if (wanted("patch"))         case_patch();
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
