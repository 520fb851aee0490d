// ngspice d_cosim wrapper: pins = {clk, d1..d10}, codes = {valid, code}
`timescale 1ns / 1ps

module pipe_cosim (
    input  wire [10:0] pins,
    output wire [8:0]  codes
);
    localparam logic [1:0] FREEZE = 2'd1, LOAD = 2'd2;
    localparam int RESET_CYCLES = 4;

    wire        clk = pins[10];
    wire [10:1] d;
    logic       rst = 1'b1;
    logic [1:0] mode = FREEZE;
    logic       gap_write = 1'b0;
    logic [3:0] gap_address = '0;
    logic [15:0] gap_data = '0;
    logic       loaded = 1'b0;

    wire [15:0]     gap_readback;
    wire [9:1][15:0] gaps;
    wire [9:0]      raw;
    wire [7:0]      code;
    wire            code_valid;
    wire [4:1]      settled;

    for (genvar k = 1; k <= 10; k++) begin : pin_map
        assign d[k] = pins[10-k];
    end

    assign codes = {code_valid && loaded, code};

    pipe_digital digital (
        .clk, .rst, .d, .mode, .gap_write, .gap_address, .gap_data,
        .gap_readback, .gaps, .raw, .code, .code_valid, .settled
    );

    // gaps from gaps.txt in raw units, one a line, stages 1 to 9
    real    gap_file [1:9];
    real    value;
    integer gap_fd, code_fd, status;
    integer sample = 0;
    integer settle_cycles = 0;
    real    last_edge = 0.0, period = 50.0;

    initial begin
        gap_fd = $fopen("gaps.txt", "r");
        if (gap_fd == 0) $fatal(1, "pipe_cosim: cannot open gaps.txt");
        for (int k = 1; k <= 9; k++) begin
            status = $fscanf(gap_fd, "%f", value);
            if (status != 1) $fatal(1, "pipe_cosim: gaps.txt holds fewer than nine numbers");
            if (value < 0.0 || value >= 1024.0)
                $fatal(1, "pipe_cosim: gap %0d out of range: %f", k, value);
            gap_file[k] = value;
        end
        $fclose(gap_fd);
        code_fd = $fopen("codes.txt", "w");
        $fdisplay(code_fd, "# sample t_sample_ns raw code");
        $fflush(code_fd);
    end

    // reset, load the nine gaps, then freeze
    always @(posedge clk) begin
        if (settle_cycles < RESET_CYCLES) begin
            rst  <= 1'b1;
            mode <= FREEZE;
        end else if (settle_cycles < RESET_CYCLES + 9) begin
            rst         <= 1'b0;
            mode        <= LOAD;
            gap_write   <= 1'b1;
            gap_address <= 4'(settle_cycles - RESET_CYCLES + 1);
            gap_data    <= 16'($rtoi(gap_file[settle_cycles - RESET_CYCLES + 1] * 64.0 + 0.5));
        end else begin
            mode      <= FREEZE;
            gap_write <= 1'b0;
        end
        if (settle_cycles == RESET_CYCLES + 12) loaded <= 1'b1;
        if (settle_cycles < RESET_CYCLES + 12) settle_cycles <= settle_cycles + 1;
    end

    // stage 1 sampled this word 8.5 clock periods before it is written
    always @(posedge clk) begin
        if (last_edge > 0.0) period = $realtime - last_edge;
        last_edge = $realtime;
        if (code_valid && loaded) begin
            $fdisplay(code_fd, "%0d %.3f %0d %0d", sample, $realtime - 8.5 * period, raw, code);
            $fflush(code_fd);
            sample = sample + 1;
        end
    end
endmodule
