// Number of ones in a vector, as a balanced tree of adders so that its depth grows with log2 of
// the width. WIDTH must be a power of two.
module rx_popcount #(
  parameter int WIDTH = 32
) (
  input  logic [WIDTH-1:0]           bits,
  output logic [$clog2(WIDTH+1)-1:0] count
);

  localparam int SUM_WIDTH = $clog2(WIDTH + 1);

  // heap order: node k adds nodes 2k+1 and 2k+2, the leaves are the bits
  logic [SUM_WIDTH-1:0] node [2*WIDTH-1];

  for (genvar i = 0; i < WIDTH; i++) begin : leaves
    assign node[WIDTH-1+i] = SUM_WIDTH'(bits[i]);
  end

  for (genvar k = 0; k < WIDTH - 1; k++) begin : sums
    assign node[k] = node[2*k+1] + node[2*k+2];
  end

  assign count = node[0];

endmodule
