// Reset and register testbench of lipsq_ctrl

`timescale 1ps / 1ps

module lipsq_ctrl_tb;

  localparam int ReferencePs = 4000;
  localparam int Div8Ps = 1874;
  localparam int WatchCycles = 200;

  `include "lipsq_ctrl_port.svh"

  logic [20:0] outputs, ever_unknown;
  int          failures = 0;
  int          checks = 0;
  logic        watching = 1'b0;

  // run both clocks, DIV8 unlocked to the reference on a period that is no fraction of it
  always #(ReferencePs / 2) refclk = ~refclk;

  initial begin
    #137;
    forever #(Div8Ps / 2) div8 = ~div8;
  end

  // collect every output bit that is ever unknown or floating
  assign outputs = {reg_rdata, band, preset, settle, bias_en, pd_en, fd_en, lock, alarm, cal_fail};

  task automatic sample_outputs();
    for (int i = 0; i < 21; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) ever_unknown[i] = 1'b1;
    end
  endtask

  always @(negedge refclk) begin
    if (watching) sample_outputs();
  end

  task automatic check(input string name, input logic [7:0] seen, input logic [7:0] expected);
    checks++;
    if (seen !== expected) begin
      failures++;
      $display("check %s FAIL read %02h expected %02h", name, seen, expected);
    end else begin
      $display("check %s ok %02h", name, seen);
    end
  endtask

  initial begin
    logic [7:0] data;
    ever_unknown = '0;

    // assert the reset before the first clock edge, so that only the
    // asynchronous reset can set the outputs
    #100;
    rst_n = 1'b0;
    #100;
    sample_outputs();
    watching = 1'b1;
    repeat (4) @(posedge refclk);
    rst_n = 1'b1;
    repeat (WatchCycles) @(posedge refclk);
    watching = 1'b0;
    $display("reset_unknowns = %0d", $countones(ever_unknown));

    // reset values
    rst_n = 1'b0;
    repeat (2) @(posedge refclk);
    rst_n = 1'b1;

    // wait for the reset synchroniser
    repeat (2) @(posedge refclk);
    read_register(3'd0, data);
    check("ctrl reset", data, 8'h09);
    read_register(3'd1, data);
    check("band_set reset", data, 8'h08);
    read_register(3'd3, data);
    check("band reset", data, 8'h08);
    read_register(3'd4, data);
    check("mon_count low reset", data, 8'h00);
    read_register(3'd5, data);
    check("mon_count high reset", data, 8'h00);
    read_register(3'd6, data);
    check("unused address 6", data, 8'h00);
    read_register(3'd7, data);
    check("unused address 7", data, 8'h00);
    read_register(3'd2, data);
    check("status in bias", data, 8'h10);
    check("bias outputs", {bias_en, settle, preset, pd_en, fd_en, lock, alarm, cal_fail}, 8'b1110_0000);

    // disable, then a manual band, then restart
    write_register(3'd0, 8'h08);
    repeat (2) @(posedge refclk);
    read_register(3'd2, data);
    check("status when disabled", data, 8'h00);
    check("outputs when disabled", {bias_en, settle, preset, pd_en, fd_en, lock, alarm, cal_fail}, 8'b0010_0000);
    write_register(3'd1, 8'hf5);
    read_register(3'd1, data);
    check("band_set write", data, 8'h05);
    write_register(3'd0, 8'h0d);
    read_register(3'd0, data);
    check("ctrl write", data, 8'h0d);
    repeat (2) @(posedge refclk);
    read_register(3'd3, data);
    check("manual band", data, 8'h05);
    write_register(3'd0, 8'h1f);
    read_register(3'd0, data);
    check("restart reads back low", data, 8'h1d);
    read_register(3'd2, data);
    check("status after restart", data, 8'h10);

    $display("register_checks = %0d", checks);
    $display("register_failures = %0d", failures);
    $finish;
  end

endmodule
