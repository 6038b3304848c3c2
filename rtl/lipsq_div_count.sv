// DIV8 cycle counter

module lipsq_div_count #(
  parameter int unsigned Width = 14
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             div8_i,
  output logic [Width-1:0] count_o
);

  logic [1:0]       div_reset_q;
  logic [Width-1:0] binary_q, binary_next, gray_q;
  logic [Width-1:0] sync_first_q, sync_second_q;

  // release the reset on DIV8
  // A stopped divider keeps the counter in reset, which reads as a count of zero.
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge div8_i or negedge rst_ni) begin
    if (!rst_ni) div_reset_q <= 2'b00;
    else div_reset_q <= {div_reset_q[0], 1'b1};
  end

  /* verilator lint_on SYNCASYNCNET */

  // count DIV8 edges in Gray code
  assign binary_next = binary_q + 1'b1;

  always_ff @(posedge div8_i or negedge div_reset_q[1]) begin
    if (!div_reset_q[1]) begin
      binary_q <= '0;
      gray_q   <= '0;
    end else begin
      binary_q <= binary_next;
      gray_q   <= binary_next ^ (binary_next >> 1);
    end
  end

  // cross into the reference domain
  // Only one bit of the Gray count moves at a time, so two flops give a count
  // that is either the old or the new value, never a mix.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sync_first_q  <= '0;
      sync_second_q <= '0;
    end else begin
      sync_first_q  <= gray_q;
      sync_second_q <= sync_first_q;
    end
  end

  // convert back to binary
  always_comb begin
    count_o[Width-1] = sync_second_q[Width-1];
    for (int i = Width - 2; i >= 0; i--) begin
      count_o[i] = count_o[i+1] ^ sync_second_q[i];
    end
  end

endmodule
