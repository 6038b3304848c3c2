// Co-simulation wrapper of lipsq_ctrl

// ngspice's Verilator bridge reorders ports, so every input and every output
// rides in one vector, most significant bit first in the d_cosim instance.
module lipsq_ctrl_cosim (
  input  wire [15:0] in,
  output wire [20:0] out
);

  lipsq_ctrl u_ctrl (
    .REFCLK   (in[15]),
    .DIV8     (in[14]),
    .OOR      (in[13]),
    .RST_N    (in[12]),
    .REG_WE   (in[11]),
    .REG_ADDR (in[10:8]),
    .REG_WDATA(in[7:0]),
    .BAND     (out[20:17]),
    .PRESET   (out[16]),
    .SETTLE   (out[15]),
    .BIAS_EN  (out[14]),
    .PD_EN    (out[13]),
    .FD_EN    (out[12]),
    .LOCK     (out[11]),
    .ALARM    (out[10]),
    .CAL_FAIL (out[9]),
    .REG_RDATA(out[7:0])
  );

  assign out[8] = 1'b0;

endmodule
