// Counts the outputs of pipe_digital that are unknown after a synchronous
// reset, with the decisions unknown until the reset starts.
`timescale 1ns / 1ps

module reset_tb;
    logic        clk = 1'b0;
    logic        rst = 1'b0;
    logic [10:1] d = 'x;
    logic [1:0]  mode = 2'd0;
    logic        gap_write = 1'b0;
    logic [3:0]  gap_address = 4'd1;
    logic [15:0] gap_data = '0;

    wire [15:0]      gap_readback;
    wire [9:1][15:0] gaps;
    wire [9:0]       raw;
    wire [7:0]       code;
    wire             code_valid;
    wire [4:1]       settled;

    always #25 clk = ~clk;

    pipe_digital dut (
        .clk, .rst, .d, .mode, .gap_write, .gap_address, .gap_data,
        .gap_readback, .gaps, .raw, .code, .code_valid, .settled
    );

    int unsigned pattern = 32'h1234_5678;
    logic [6:0]  unknown = '0;

    always @(posedge clk) begin
        pattern = pattern * 32'd1664525 + 32'd1013904223;
        if (!$isunknown(d) || rst) d <= #1 pattern[25:16];
    end

    initial begin
        repeat (3) @(posedge clk);
        rst <= 1'b1;
        repeat (2) @(posedge clk);
        rst <= 1'b0;
        repeat (200) begin
            @(posedge clk);
            gap_address <= gap_address == 4'd9 ? 4'd1 : gap_address + 4'd1;
            unknown |= {(^gap_readback) === 1'bx, (^gaps) === 1'bx, (^raw) === 1'bx,
                        (^code) === 1'bx, code_valid === 1'bx, (^settled) === 1'bx, 1'b0};
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end
endmodule
