// 4-bit Johnson counter for the Yosys and OpenSTA check of our own Liberty

module johnson (
    input  wire       clk,
    output reg  [3:0] count
);

    // no reset, so the flip-flops map onto a cell without one
    always @(posedge clk)
        count <= {count[2:0], ~count[3]};

endmodule
