// DIV8 domain: cycle counter and reference watchdog

module lipsq_div_count #(
  parameter int unsigned Width = 14,
  // DIV8 cycles without a reference toggle before the reference counts as stopped
  parameter int unsigned WatchCycles = 8
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             div8_i,
  input  logic             ref_toggle_i,
  output logic [Width-1:0] count_o,
  output logic             ref_lost_o
);

  localparam int unsigned QuietWidth = $clog2(WatchCycles + 1);

  logic [1:0]            div_reset_q;
  logic [Width-1:0]      binary_q, binary_next, gray_q;
  logic [Width-1:0]      sync_first_q, sync_second_q;
  logic [2:0]            ref_sync_q;
  logic [QuietWidth-1:0] quiet_q;
  logic                  ref_lost_q;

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

  // watch the reference toggle
  // Two flops synchronise the toggle and a third finds its edges. In lock the
  // toggle moves every two DIV8 cycles, and up to four before the search ends.
  always_ff @(posedge div8_i or negedge div_reset_q[1]) begin
    if (!div_reset_q[1]) begin
      ref_sync_q <= '0;
      quiet_q    <= '0;
      ref_lost_q <= 1'b0;
    end else begin
      ref_sync_q <= {ref_sync_q[1:0], ref_toggle_i};
      if (ref_sync_q[2] != ref_sync_q[1]) quiet_q <= '0;
      else if (quiet_q != QuietWidth'(WatchCycles)) quiet_q <= quiet_q + 1'b1;
      ref_lost_q <= (ref_sync_q[2] == ref_sync_q[1]) && (quiet_q == QuietWidth'(WatchCycles));
    end
  end

  assign ref_lost_o = ref_lost_q;

endmodule
