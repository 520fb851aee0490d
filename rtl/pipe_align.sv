// Decision capture and alignment into one raw word a sample.
// Odd stages decide at the fall of clk and are captured on the rise, even
// stages and the final comparator decide at the rise and are captured on the
// fall. Stage k reports a sample (k-1) half periods after stage 1, so each
// decision is delayed by floor((10-k)/2) cycles to line up with d10.
module pipe_align (
    input  logic        clk,
    input  logic        rst,
    input  logic [10:1] d,
    output logic [9:0]  raw,
    output logic        valid
);
    localparam int FILL = 6;

    logic [10:1] odd_capture;
    logic [10:1] even_capture;
    logic [10:1] captured;
    logic [10:1] delay_line [1:4];
    logic [9:0]  aligned;
    logic [2:0]  fill_count;

    // capture on the edge opposite to each decision
    always_ff @(posedge clk) begin
        if (rst) odd_capture <= '0;
        else     odd_capture <= d & 10'b01_0101_0101;
    end

    always_ff @(negedge clk) begin
        if (rst) even_capture <= '0;
        else     even_capture <= d & 10'b10_1010_1010;
    end

    assign captured = odd_capture | even_capture;

    // delay lines, one tap a cycle
    always_ff @(posedge clk) begin
        if (rst) begin
            delay_line[1] <= '0;
            delay_line[2] <= '0;
            delay_line[3] <= '0;
            delay_line[4] <= '0;
        end else begin
            delay_line[1] <= captured;
            delay_line[2] <= delay_line[1];
            delay_line[3] <= delay_line[2];
            delay_line[4] <= delay_line[3];
        end
    end

    // stage k waits floor((10-k)/2) cycles; raw[10-k] is D_k
    assign aligned = {delay_line[4][1], delay_line[4][2], delay_line[3][3], delay_line[3][4],
                      delay_line[2][5], delay_line[2][6], delay_line[1][7], delay_line[1][8],
                      captured[9], captured[10]};

    always_ff @(posedge clk) begin
        if (rst) begin
            raw        <= '0;
            valid      <= 1'b0;
            fill_count <= '0;
        end else begin
            raw <= aligned;
            if (fill_count != FILL[2:0]) fill_count <= fill_count + 3'd1;
            valid <= (fill_count == FILL[2:0]);
        end
    end
endmodule
