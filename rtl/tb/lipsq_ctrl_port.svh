// lipsq_ctrl testbench port

  logic       refclk = 1'b0;
  logic       div8 = 1'b0;
  logic       oor = 1'b0;
  logic       rst_n = 1'b1;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic       preset, settle, bias_en, pd_en, fd_en, lock, alarm, cal_fail;

  // connect the device
  lipsq_ctrl u_dut (
    .REFCLK   (refclk),
    .RST_N    (rst_n),
    .DIV8     (div8),
    .OOR      (oor),
    .REG_ADDR (reg_addr),
    .REG_WDATA(reg_wdata),
    .REG_WE   (reg_we),
    .REG_RDATA(reg_rdata),
    .BAND     (band),
    .PRESET   (preset),
    .SETTLE   (settle),
    .BIAS_EN  (bias_en),
    .PD_EN    (pd_en),
    .FD_EN    (fd_en),
    .LOCK     (lock),
    .ALARM    (alarm),
    .CAL_FAIL (cal_fail)
  );

  // write one register between reference edges
  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge refclk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge refclk);
    reg_we = 1'b0;
  endtask

  // read one register through the registered read port
  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(negedge refclk);
    reg_addr = address;
    @(negedge refclk);
    data = reg_rdata;
  endtask
