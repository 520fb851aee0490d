// Self-checking bench of pipe_digital on the real-number pipe model.
// +gain=G sets every stage's gain, +case=NAME,NAME picks the cases after the
// convergence from reset (all by default), +rotations=N sets its length and
// +scenes=DIR points at the synthesised scenes. The last line is
// "failures = N".
`timescale 1ns / 1ps

module logic_tb;
    localparam realtime PERIOD    = 50ns;
    localparam int      BLOCK     = 4096;
    localparam int      K         = 16;
    localparam real     CAP_RATIO = 11.0 / 14.0;
    localparam real     BOUNDARY_LIMIT = 0.2;
    localparam real     RUNAWAY_LIMIT  = 2.0;

    // cycles a sample, (3 - sqrt(5))/2, whose phases spread most evenly
    localparam real     SINE_FREQUENCY = 0.3819660112501051;

    localparam logic [1:0] RUN = 2'd0, FREEZE = 2'd1, LOAD = 2'd2;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    real         vin = 0.0;
    logic [10:1] d;
    logic [1:0]  mode = FREEZE;
    logic        gap_write = 1'b0;
    logic [3:0]  gap_address = '0;
    logic [15:0] gap_data = '0;

    wire [15:0]      gap_readback;
    wire [9:1][15:0] gaps;
    wire [9:0]       raw;
    wire [7:0]       code;
    wire             code_valid;
    wire [4:1]       settled;

    always #(PERIOD / 2) clk = ~clk;

    pipe_model model (.clk, .vin, .d);

    pipe_digital dut (
        .clk, .rst, .d, .mode, .gap_write, .gap_address, .gap_data,
        .gap_readback, .gaps, .raw, .code, .code_valid, .settled
    );

    int    failures = 0;
    string selected = "";
    string scene_folder = "tests/cases";
    string missed = "";
    string last_missed = "";
    real   stage_gain = 1.775;
    real   truth [1:9];
    real   spans [1:10];

    // block outcomes by stage and origin
    int   accepts [1:4];
    int   holds   [1:4];
    bit   origin_accepted [1:4][K];
    real  worst_estimate [1:4];

    always @(posedge clk) begin
        int stage;
        real error;
        stage = dut.estimator.stage_index + 1;
        if (dut.estimator.accepted) begin
            accepts[stage]++;
            origin_accepted[stage][dut.estimator.origin] = 1'b1;
            error = $signed(dut.estimator.estimate) / 64.0 - truth[stage];
            if ((error < 0 ? -error : error) > (worst_estimate[stage] < 0 ? -worst_estimate[stage] : worst_estimate[stage]))
                worst_estimate[stage] = error;
        end
        if (dut.estimator.held) holds[stage]++;
    end

    task automatic clear_outcomes();
        for (int k = 1; k <= 4; k++) begin
            accepts[k] = 0;
            holds[k]   = 0;
            worst_estimate[k] = 0.0;
            for (int origin = 0; origin < K; origin++) origin_accepted[k][origin] = 1'b0;
        end
    endtask

    function automatic bit wanted(string name);
        if (selected == "") return 1'b1;
        for (int start = 0; start + name.len() <= selected.len(); start++)
            if (selected.substr(start, start + name.len() - 1) == name) return 1'b1;
        return 1'b0;
    endfunction

    task automatic check(string name, string what, bit ok);
        $display("  %-64s %s", what, ok ? "pass" : "MISS");
        if (!ok) begin
            failures++;
            if (name != last_missed) missed = {missed, " ", name};
            last_missed = name;
        end
    endtask

    function automatic real size(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // flip-around stages with C1:C2 = 11:14 and the loop factor that gives the gain
    task automatic set_pipe(real gain);
        real factor;
        factor = gain / (1.0 + CAP_RATIO);
        for (int k = 1; k <= 9; k++)
            model.set_stage(k, gain, 0.8 * CAP_RATIO * factor, 0.0);
        spans[10] = 2.0;
        for (int k = 9; k >= 1; k--) begin
            truth[k] = 2.0 ** (10 - k) - model.step[k] * spans[k+1] / 0.8;
            spans[k] = model.gain[k] * spans[k+1];
        end
    endtask

    function automatic real gap_raw(int k);
        return gaps[k] / 64.0;
    endfunction

    // the step left at stage k's own boundary: its gap error less the errors
    // of the later estimated gaps whose decisions differ across the boundary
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

    // one sample a clock; the model samples vin at the fall
    int unsigned sample_index = 0;

    function automatic real fraction(real value);
        return value - $floor(value);
    endfunction

    // uniform over the full scale, as a golden-ratio sequence
    task automatic uniform_blocks(int blocks);
        repeat (blocks * BLOCK) begin
            @(posedge clk);
            vin = -0.399 + 0.798 * fraction(sample_index * 0.6180339887498949);
            sample_index++;
        end
    endtask

    task automatic sine_blocks(int blocks);
        repeat (blocks * BLOCK) begin
            @(posedge clk);
            vin = 0.39 * $sin(2.0 * 3.141592653589793 * SINE_FREQUENCY * sample_index);
            sample_index++;
        end
    endtask

    task automatic constant_blocks(int blocks, real level);
        repeat (blocks * BLOCK) begin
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
        repeat (blocks * BLOCK) begin
            @(posedge clk);
            magnitude = 0.14 + 0.04 * uniform();
            vin = (uniform() < 0.5) ? -magnitude : magnitude;
        end
    endtask

    // static scene: a full-scale ramp of 3696 pixels and a flat patch of
    // 400 pixels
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

    // a synthesised scene, frame after frame in raster order
    real pixels [$];

    task automatic read_scene(string path);
        int fd, width, height, top, value;
        pixels.delete();
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "logic_tb: cannot open %s", path);
        if ($fscanf(fd, "P2 %d %d %d", width, height, top) != 3) $fatal(1, "logic_tb: %s is no plain PGM", path);
        repeat (width * height) begin
            if ($fscanf(fd, "%d", value) != 1) $fatal(1, "logic_tb: %s is short", path);
            pixels.push_back(-0.395 + 0.79 * value / top);
        end
        $fclose(fd);
    endtask

    task automatic scene_blocks(int blocks);
        int index = 0;
        repeat (blocks * BLOCK) begin
            @(posedge clk);
            vin = pixels[index];
            index = index + 1 == pixels.size() ? 0 : index + 1;
        end
    endtask

    // figures of every estimated stage
    task automatic report(string name, logic [63:0] start_gaps, bit judge_held);
        real moved, own;
        bit  kept, near, runaway;
        int  failures_before = failures;
        string line;
        for (int k = 1; k <= 4; k++) begin
            own   = boundary_error(k);
            moved = (real'(gaps[k]) - real'(start_gaps[(k-1)*16 +: 16])) / 64.0;
            $display("  g%0d = %8.3f  exact %8.3f  error %6.3f  boundary error %6.3f  moved %6.3f  accepted %0d held %0d  worst block %6.2f",
                     k, gap_raw(k), truth[k], gap_raw(k) - truth[k], own, moved, accepts[k], holds[k], worst_estimate[k]);
        end
        for (int k = 1; k <= 4; k++) begin
            own     = boundary_error(k);
            kept    = accepts[k] == 0;
            near    = size(own) <= BOUNDARY_LIMIT;
            runaway = size(gap_raw(k) - truth[k]) > RUNAWAY_LIMIT;
            if (judge_held)
                check(name, $sformatf("g%0d boundary error within %.1f raw or every block held", k, BOUNDARY_LIMIT), (near || kept) && !runaway);
            else
                check(name, $sformatf("g%0d boundary error within %.1f raw", k, BOUNDARY_LIMIT), near && !runaway);
        end
        line = $sformatf("result %-16s G %.3f  boundary", name, stage_gain);
        for (int k = 1; k <= 4; k++) line = {line, $sformatf(" %6.3f", boundary_error(k))};
        line = {line, "  accepted"};
        for (int k = 1; k <= 4; k++) line = {line, $sformatf(" %2d", accepts[k])};
        $display("%s  %s", line, failures == failures_before ? "pass" : "MISS");
    endtask

    task automatic check_origins(string name);
        int missing;
        for (int k = 1; k <= 4; k++) begin
            missing = 0;
            for (int origin = 0; origin < K; origin++) if (!origin_accepted[k][origin]) missing++;
            check(name, $sformatf("stage %0d: every origin accepted (%0d of %0d missing)", k, missing, K), missing == 0);
        end
    endtask

    // cases
    task automatic case_uniform(int blocks);
        logic [63:0] start_gaps;
        $display("case uniform: G = %.3f, from reset, %0d blocks", stage_gain, blocks);
        reset_logic();
        load_gaps(5, 9);
        start_gaps = gaps[4:1];
        start_run();
        clear_outcomes();
        uniform_blocks(blocks);
        report("uniform", start_gaps, 1'b0);
        check_origins("uniform");
    endtask

    task automatic case_random(int blocks);
        logic [63:0] start_gaps;
        $display("case random: uniform over the full scale, random, %0d blocks", blocks);
        start_gaps = gaps[4:1];
        clear_outcomes();
        repeat (blocks * BLOCK) begin
            @(posedge clk);
            vin = -0.399 + 0.798 * uniform();
        end
        report("random", start_gaps, 1'b0);
    endtask

    task automatic case_sine(int blocks);
        logic [63:0] start_gaps;
        $display("case sine: 0.39 V at %.4f fs, %0d blocks", SINE_FREQUENCY, blocks);
        start_gaps = gaps[4:1];
        clear_outcomes();
        sine_blocks(blocks);
        report("sine", start_gaps, 1'b0);
        check_origins("sine");
    endtask

    task automatic case_dark(int blocks);
        logic [63:0] start_gaps;
        $display("case dark: -0.395 V, %0d blocks", blocks);
        start_gaps = gaps[4:1];
        clear_outcomes();
        constant_blocks(blocks, -0.395);
        report("dark", start_gaps, 1'b1);
    endtask

    task automatic case_two_level(int blocks);
        logic [63:0] start_gaps;
        $display("case two_level: random pixels at +-0.14 to 0.18 V, %0d blocks", blocks);
        start_gaps = gaps[4:1];
        clear_outcomes();
        two_level_blocks(blocks);
        report("two_level", start_gaps, 1'b1);
    endtask

    task automatic case_patch(int blocks);
        logic [63:0] start_gaps;
        real patch_level;
        // 4 raw units of y_2 below stage 1's threshold, as a stage 1 input
        patch_level = -4.0 / spans[2] * 0.8 / model.gain[1];
        $display("case patch: ramp with a 400-pixel flat patch at %.4f V, %0d blocks", patch_level, blocks);
        start_gaps = gaps[4:1];
        clear_outcomes();
        patch_blocks(blocks, patch_level);
        report("patch", start_gaps, 1'b1);
    endtask

    task automatic case_scene(string scene, int blocks);
        logic [63:0] start_gaps;
        read_scene({scene_folder, "/", scene, ".pgm"});
        $display("case %s: %0d pixels a frame in raster order, %0d blocks", scene, pixels.size(), blocks);
        start_gaps = gaps[4:1];
        clear_outcomes();
        scene_blocks(blocks);
        report(scene, start_gaps, 1'b1);
    endtask

    // reset half way through a block, then a run from loaded exact gaps
    task automatic case_reset(int blocks);
        logic unknown;
        $display("case reset: reset half way through a block, reload, %0d blocks", blocks);
        start_run();
        fork
            uniform_blocks(1);
            begin
                repeat (BLOCK / 2) @(posedge clk);
                rst <= 1'b1;
                repeat (3) @(posedge clk);
                rst <= 1'b0;
            end
        join
        @(posedge clk);
        unknown = (^{gaps, raw, code, code_valid, settled, gap_readback}) === 1'bx;
        check("reset", "no unknown output after the reset", !unknown);
        check("reset", "gaps back at design values, nothing settled",
              gaps[1] == dut.design_gap(1) && gaps[2] == dut.design_gap(2)
              && gaps[3] == dut.design_gap(3) && gaps[4] == dut.design_gap(4) && settled == 0);
        mode <= FREEZE;
        load_gaps(1, 9);
        start_run();
        clear_outcomes();
        uniform_blocks(blocks);
        for (int k = 1; k <= 4; k++)
            check("reset", $sformatf("stage %0d: %0d block estimates, g%0d %.3f raw from exact", k, accepts[k], k, gap_raw(k) - truth[k]),
                  accepts[k] >= blocks / 8 && size(gap_raw(k) - truth[k]) <= RUNAWAY_LIMIT);
        $display("result %-16s G %.3f  gaps from exact %6.3f %6.3f %6.3f %6.3f", "reset", stage_gain,
                 gap_raw(1) - truth[1], gap_raw(2) - truth[2], gap_raw(3) - truth[3], gap_raw(4) - truth[4]);
    endtask

    // a stage 1 block with every sample above its threshold, then full input;
    // twelve blocks hold a whole stage 1 block wherever the sequence stands
    task automatic case_one_sided(int blocks);
        $display("case one_sided: input above stage 1's threshold for 12 blocks, then %0d uniform", blocks);
        clear_outcomes();
        repeat (12 * BLOCK) begin
            @(posedge clk);
            vin = 0.002 + 0.397 * fraction(sample_index * 0.6180339887498949);
            sample_index++;
        end
        check("one_sided", $sformatf("stage 1 held the one-sided block (%0d held, %0d accepted)", holds[1], accepts[1]),
              holds[1] >= 1);
        clear_outcomes();
        uniform_blocks(blocks);
        check("one_sided", $sformatf("stage 1 crossed again: %0d block estimates, g1 %.3f raw from exact", accepts[1], gap_raw(1) - truth[1]),
              accepts[1] >= blocks / 8 && size(gap_raw(1) - truth[1]) <= RUNAWAY_LIMIT);
        $display("result %-16s G %.3f  g1 from exact %6.3f  boundary %6.3f", "one_sided", stage_gain,
                 gap_raw(1) - truth[1], boundary_error(1));
    endtask

    string scene_list [$] = '{"scene_gradient", "scene_texture", "scene_edges", "scene_landscape"};
    int    rotation, rotations = 4;

    initial begin
        if (!$value$plusargs("case=%s", selected)) selected = "";
        void'($value$plusargs("rotations=%d", rotations));
        void'($value$plusargs("gain=%f", stage_gain));
        void'($value$plusargs("scenes=%s", scene_folder));
        // a turn of every origin of every stage, in blocks of stages 2 to 4;
        // a stage 1 block is four times as long
        rotation = 7 * K;
        set_pipe(stage_gain);
        rst = 1'b1;
        repeat (4) @(posedge clk);
        case_uniform(rotations * rotation);
        if (wanted("sine"))      case_sine(2 * rotation);
        if (wanted("random"))    case_random(2 * rotation);
        if (wanted("dark"))      case_dark(8);
        if (wanted("two_level")) case_two_level(32);
        if (wanted("patch"))     case_patch(32);
        foreach (scene_list[i]) if (wanted(scene_list[i])) case_scene(scene_list[i], 32);
        if (wanted("one_sided")) case_one_sided(28);
        if (wanted("reset"))     case_reset(rotation);
        if (missed != "") $display("missed at G %.3f:%s", stage_gain, missed);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
