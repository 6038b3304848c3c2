// Abnormal sequences of lipsq_ctrl

`timescale 1ps / 1fs

module lipsq_ctrl_cases_tb;

  localparam realtime ReferencePs = 4000.0;
  localparam int MonitorCycles = 1024;
  localparam int HealthyCycles = 1024;
  localparam int LockLimit = 700;
  localparam int DivWatchLimit = 16;
  localparam int CloseCycles = 814;

  localparam logic [2:0] StateOff = 3'd0;
  localparam logic [2:0] StateBias = 3'd1;
  localparam logic [2:0] StateSearch = 3'd2;
  localparam logic [2:0] StateClose = 3'd3;
  localparam logic [2:0] StateLock = 3'd4;
  localparam logic [2:0] StateHold = 3'd5;
  localparam logic [2:0] StateFail = 3'd6;

  `include "lipsq_ctrl_port.svh"
  logic [19:0] outputs;

  logic        reference_runs = 1'b1;
  logic        divider_runs = 1'b1;
  real         divider_scale = 1.0;
  logic        watching = 1'b0;
  int          unknowns = 0;
  int          failures = 0;
  int          checks = 0;
  longint      div8_edges = 0;
  string       scenario;

  // run the reference, which holds its level while stopped
  always begin
    #(ReferencePs / 2.0);
    if (reference_runs) refclk = ~refclk;
  end

  // run DIV8 at twice the reference times divider_scale, off the reference's edges
  initial begin
    #310;
    forever begin
      #(ReferencePs / 4.0 / divider_scale);
      if (divider_runs) begin
        div8 = ~div8;
        if (div8) div8_edges++;
      end
    end
  end

  // count every unknown or floating output while watching
  assign outputs = {reg_rdata, band, preset, settle, bias_en, pd_en, fd_en, lock, alarm, cal_fail};

  always @(negedge refclk) begin
    if (watching && ^outputs === 1'bx) unknowns++;
  end

  task automatic check(input string name, input logic passed);
    checks++;
    if (passed !== 1'b1) begin
      failures++;
      $display("check %s FAIL at %0.1f ns", name, $realtime / 1000.0);
    end else begin
      $display("check %s ok", name);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge refclk);
  endtask

  function automatic logic [2:0] state_of(input logic [7:0] status);
    return status[6:4];
  endfunction

  // wait for a state through STATUS reads
  task automatic wait_state(input logic [2:0] state, input int limit, output logic reached);
    logic [7:0] status;
    reached = 1'b0;
    for (int i = 0; i < limit; i += 2) begin
      read_register(3'd2, status);
      if (state_of(status) == state) begin
        reached = 1'b1;
        break;
      end
    end
  endtask

  task automatic wait_lock(input int limit, output logic locked);
    locked = 1'b0;
    for (int i = 0; i < limit; i++) begin
      @(posedge refclk);
      if (lock) begin
        locked = 1'b1;
        break;
      end
    end
  endtask

  task automatic wait_cal_fail(input int limit, output int waited);
    waited = 0;
    while (!cal_fail && waited < limit) begin
      @(posedge refclk);
      waited++;
    end
  endtask

  // reset for four reference cycles and release
  task automatic start();
    #100;
    rst_n = 1'b0;
    #100;
    watching = 1'b1;
    cycles(4);
    @(negedge refclk);
    rst_n = 1'b1;
    cycles(3);
  endtask

  task automatic lock_from_start(input string name);
    logic locked;
    wait_lock(LockLimit, locked);
    check({name, " locks"}, locked);
  endtask

  task automatic pulse_oor();
    @(negedge refclk);
    oor = 1'b1;
    @(negedge refclk);
    oor = 1'b0;
  endtask

  // check the outputs that a reset or a disabled sequencer sets
  task automatic check_idle(input string name, input logic bias);
    check({name, ": LOCK low"}, lock === 1'b0);
    check({name, ": PRESET high"}, preset === 1'b1);
    check({name, ": PD_EN and FD_EN low"}, pd_en === 1'b0 && fd_en === 1'b0);
    check({name, ": BIAS_EN"}, bias_en === bias);
    check({name, ": CAL_FAIL and ALARM low"}, cal_fail === 1'b0 && alarm === 1'b0);
  endtask

  task automatic check_status(input string name, input logic [7:0] expected, input logic [7:0] mask);
    logic [7:0] status;
    read_register(3'd2, status);
    check($sformatf("%s: STATUS %02h, expected %02h under %02h", name, status, expected, mask),
          (status & mask) === (expected & mask));
  endtask

  // reset in the middle of a step
  task automatic reset_during(input logic [2:0] state, input string name);
    logic reached, locked;
    start();
    wait_state(state, 600, reached);
    check({name, ": step reached"}, reached);
    cycles(20);
    #(ReferencePs / 4.0);
    rst_n = 1'b0;
    #10;
    check_idle({name, " at reset"}, 1'b0);
    check({name, ": BAND back at 8"}, band === 4'd8);
    cycles(3);
    @(negedge refclk);
    rst_n = 1'b1;
    cycles(3);
    check_status({name, " after release"}, {1'b0, StateBias, 4'b0000}, 8'hff);
    wait_lock(LockLimit, locked);
    check({name, ": locks again"}, locked);
    check_status({name, " in lock"}, {1'b0, StateLock, 4'b0001}, 8'hff);
  endtask

  // a CTRL write during the search
  task automatic write_during_search(input string name);
    logic reached, locked;
    logic [7:0] data;
    start();
    if (name == "manual_during_search") write_register(3'd1, 8'h05);
    wait_state(StateSearch, 100, reached);
    check("search reached", reached);
    cycles(50);

    if (name == "restart_during_search") begin
      write_register(3'd0, 8'h0b);
      cycles(2);
      check_status("restart", {1'b0, StateBias, 4'b0000}, 8'hff);
      check("restart: BAND back at 8", band === 4'd8);
      lock_from_start("restart");
      check_status("restart in lock", {1'b0, StateLock, 4'b0001}, 8'hff);
    end else if (name == "enable_low_during_search") begin
      write_register(3'd0, 8'h08);
      cycles(3);
      check_idle("disabled", 1'b0);
      check_status("disabled", {1'b0, StateOff, 4'b0000}, 8'hff);
      cycles(100);
      check_status("still disabled", {1'b0, StateOff, 4'b0000}, 8'hff);
      write_register(3'd0, 8'h09);
      lock_from_start("enabled again");
      check_status("enabled again in lock", {1'b0, StateLock, 4'b0001}, 8'hff);
    end else if (name == "manual_during_search") begin
      write_register(3'd0, 8'h0d);
      wait_state(StateClose, 40, reached);
      check("manual: closure within 40 cycles", reached);
      check("manual: BAND is BAND_SET", band === 4'd5);
      lock_from_start("manual");
      check("manual: BAND still BAND_SET", band === 4'd5);
      check_status("manual in lock", {1'b0, StateLock, 4'b0001}, 8'hff);
      read_register(3'd3, data);
      check("manual: BAND register", data === 8'h05);
    end else if (name == "hold_during_search") begin
      write_register(3'd0, 8'h19);
      wait_state(StateHold, 400, reached);
      check("hold: search ends in HOLD", reached);
      check("hold: PD_EN and FD_EN low", pd_en === 1'b0 && fd_en === 1'b0);
      cycles(300);
      check_status("hold kept", {1'b0, StateHold, 4'b0000}, 8'hff);
      check("hold: LOCK low", lock === 1'b0);
      write_register(3'd0, 8'h09);
      lock_from_start("hold released");
      check_status("hold released in lock", {1'b0, StateLock, 4'b0001}, 8'hff);
    end
  endtask

  // MANUAL_BAND cleared in Bias, in the manual settle, or after the search took BAND_SET
  task automatic manual_cleared(input int phase);
    logic reached, locked;
    logic [3:0] searched;
    lock_from_start("first lock");
    searched = band;
    cycles(100);
    write_register(3'd1, 8'h0d);
    if (phase == 2) begin
      write_register(3'd0, 8'h0b);
      wait_state(StateSearch, 100, reached);
      cycles(50);
      write_register(3'd0, 8'h0d);
      cycles(2);
      check("BAND_SET taken during the search", band === 4'd13);
    end else begin
      write_register(3'd0, 8'h0f);
      if (phase == 1) wait_state(StateSearch, 100, reached);
      else cycles(5);
      check_status("manual restart", {1'b0, phase == 1 ? StateSearch : StateBias, 4'b0000}, 8'hff);
    end
    write_register(3'd0, 8'h09);
    wait_lock(LockLimit, locked);
    check("locks after MANUAL_BAND cleared", locked);
    check($sformatf("band %0d as from reset, found %0d", searched, band), band === searched);
    check_status("in lock without LOL_STICKY", {1'b0, StateLock, 4'b0001}, 8'hff);
  endtask

  // losses of lock from OOR, each a set number of cycles after the lock before
  task automatic losses(input int count, input int spacing);
    logic locked, reached;
    lock_from_start("first lock");
    for (int loss = 1; loss <= count; loss++) begin
      cycles(spacing);
      pulse_oor();
      cycles(4);
      check($sformatf("loss %0d: LOCK low", loss), lock === 1'b0);
      if (loss == 1) begin
        check_status("first loss closes again", {1'b0, StateClose, 4'b0010}, 8'hff);
        check("first loss: PRESET low", preset === 1'b0);
      end else if (loss == 2) begin
        check_status("second loss repeats the search", {1'b0, StateSearch, 4'b0010}, 8'hff);
      end else begin
        check("third loss sets CAL_FAIL", cal_fail === 1'b1);
      end
      if (loss < 3) begin
        wait_lock(LockLimit, locked);
        check($sformatf("loss %0d: locks again", loss), locked);
      end
    end
  endtask

  task automatic count_clears();
    logic locked;
    lock_from_start("first lock");
    cycles(100);
    pulse_oor();
    cycles(4);
    check_status("first loss closes again", {1'b0, StateClose, 4'b0010}, 8'hff);
    wait_lock(LockLimit, locked);
    check("first loss: locks again", locked);
    cycles(HealthyCycles + 50);
    pulse_oor();
    cycles(4);
    check_status("after 1,024 good cycles a loss only closes again", {1'b0, StateClose, 4'b0010}, 8'hff);
    wait_lock(LockLimit, locked);
    check("locks again", locked);
    cycles(100);
    pulse_oor();
    cycles(4);
    check_status("the next loss repeats the search", {1'b0, StateSearch, 4'b0010}, 8'hff);
    wait_lock(LockLimit, locked);
    check("locks after the search", locked);
    check("no CAL_FAIL", cal_fail === 1'b0);
  endtask

  // monitor alarm in lock with HOLD low, from a +1 % step
  task automatic alarm_in_lock();
    logic locked;
    int waited;
    lock_from_start("first lock");
    cycles(100);
    divider_scale = 1.01;
    waited = 0;
    while (!alarm && waited < 2 * MonitorCycles) begin
      @(posedge refclk);
      waited++;
    end
    check("alarm within the first full window", alarm === 1'b1 && waited < MonitorCycles);
    divider_scale = 1.0;
    cycles(4);
    check("alarm: LOCK low", lock === 1'b0);
    check_status("alarm: closure again with LOL_STICKY", {1'b0, StateClose, 4'b1010}, 8'hff);
    wait_lock(LockLimit, locked);
    check("alarm: locks again", locked);
    check("alarm: no CAL_FAIL", cal_fail === 1'b0);
  endtask

  // frequency step under HOLD, 0.55 of a window after HOLD
  task automatic monitor_step(input int step_ppm, input logic alarmed);
    int waited;
    lock_from_start("first lock");
    cycles(200);
    write_register(3'd0, 8'h19);
    cycles(MonitorCycles * 55 / 100 - 1);
    divider_scale = 1.0 + step_ppm * 1e-6;
    waited = 0;
    while (!alarm && waited < 3 * MonitorCycles) begin
      @(posedge refclk);
      waited++;
    end
    if (alarmed) begin
      check($sformatf("step of %0d ppm alarms within two windows", step_ppm),
            alarm === 1'b1 && waited <= 2 * MonitorCycles);
    end else begin
      check($sformatf("step of %0d ppm never alarms in three windows", step_ppm), alarm === 1'b0);
    end
    check_status("monitor step: HOLD kept", {1'b0, StateHold, 4'b0000}, 8'hf7);
    check("monitor step: LOCK and CAL_FAIL low", lock === 1'b0 && cal_fail === 1'b0);
  endtask

  // oscillator stopped under HOLD
  task automatic stopped_under_hold(input int latest);
    int waited;
    lock_from_start("first lock");
    cycles(200);
    write_register(3'd0, 8'h19);
    cycles(300);
    divider_runs = 1'b0;
    wait_cal_fail(3 * MonitorCycles, waited);
    check($sformatf("stopped under HOLD: CAL_FAIL after %0d cycles, at most %0d", waited, latest),
          cal_fail === 1'b1 && waited <= latest);
    check("stopped under HOLD: LOCK low", lock === 1'b0);
  endtask

  // HOLD written during the search or closure, the held oscillator 1 % fast
  task automatic hold_unlocked(input int from);
    logic reached, locked;
    start();
    if (from == 0) begin
      wait_state(StateSearch, 100, reached);
      cycles(20);
    end else begin
      wait_state(StateClose, LockLimit, reached);
    end
    check("step reached", reached);
    write_register(3'd0, 8'h19);
    wait_state(StateHold, 400, reached);
    check("ends in HOLD", reached);
    divider_scale = 1.01;
    cycles(2 * MonitorCycles + 100);
    check_status("two windows in HOLD without ALARM", {1'b0, StateHold, 4'b0000}, 8'hff);
    divider_scale = 1.0;
    write_register(3'd0, 8'h09);
    lock_from_start("hold released");
    check_status("in lock without ALARM", {1'b0, StateLock, 4'b0001}, 8'hff);
    cycles(2 * MonitorCycles + 100);
    check_status("two windows later", {1'b0, StateLock, 4'b0001}, 8'hff);
  endtask

  // DIV8 stops during a reference gap in lock
  task automatic stopped_in_gap();
    int waited;
    lock_from_start("first lock");
    cycles(300);
    @(posedge refclk);
    reference_runs = 1'b0;
    #200000;
    check("LOCK low in the gap", lock === 1'b0);
    divider_runs = 1'b0;
    #200000;
    reference_runs = 1'b1;
    wait_cal_fail(1000, waited);
    check($sformatf("CAL_FAIL %0d reference cycles after the return, at most 24", waited),
          cal_fail === 1'b1 && waited <= 24);
    check("LOCK, PD_EN and FD_EN low", lock === 1'b0 && pd_en === 1'b0 && fd_en === 1'b0);
  endtask

  // DIV8 far below its lock rate from reset, where the watchdog can alias
  task automatic slow_divider(input int ratio_permille);
    int waited;
    divider_scale = ratio_permille / 1000.0;
    start();
    wait_cal_fail(5000, waited);
    check($sformatf("DIV8 at %0d/1000 of its lock rate: CAL_FAIL after %0d cycles, at most 5,000",
                    ratio_permille, waited), cal_fail === 1'b1);
    check_status("fail state", {1'b0, StateFail, 4'b0100}, 8'hf5);
  endtask

  // reference gap in lock: closure again at the same band
  task automatic gap_closes(input realtime gap_ps, input logic timeouts);
    logic locked;
    logic [3:0] kept;
    logic preset_seen, band_moved;
    int waited;
    lock_from_start("first lock");
    kept = band;
    cycles(300);
    @(posedge refclk);
    #(ReferencePs / 4.0);
    reference_runs = 1'b0;
    #(gap_ps);
    if (timeouts) oor = 1'b1;
    reference_runs = 1'b1;
    cycles(4);
    check_status("closure again after the gap, with LOL_STICKY", {1'b0, StateClose, 4'b0010}, 8'hff);

    // watch PRESET, SETTLE and BAND every cycle
    preset_seen = 1'b0;
    band_moved = 1'b0;
    waited = 0;
    while (waited < (timeouts ? 2 * CloseCycles - 20 : LockLimit) && !lock) begin
      @(negedge refclk);
      preset_seen |= preset || settle;
      band_moved |= band !== kept;
      waited++;
    end
    check("PRESET and SETTLE low", !preset_seen);
    check($sformatf("closure at band %0d", kept), !band_moved);
    if (!timeouts) begin
      check($sformatf("lock %0d cycles after the return, at most 200", waited), lock === 1'b1 && waited <= 200);
      check_status("in lock with LOL_STICKY", {1'b0, StateLock, 4'b0011}, 8'hff);
    end else begin
      check_status("closure still after one time-out", {1'b0, StateClose, 4'b0010}, 8'hff);
      cycles(40);
      check_status("the second time-out repeats the search", {1'b0, StateSearch, 4'b0010}, 8'hff);
      check("PRESET high in the search", preset === 1'b1);
      wait_cal_fail(3 * CloseCycles, waited);
      check("the third time-out sets CAL_FAIL", cal_fail === 1'b1);
    end
  endtask

  // reference stopped in lock at a level for a time, then back
  task automatic reference_gap(input logic level, input realtime gap_ps);
    logic locked;
    longint edges_at_stop;
    realtime stopped_at;
    int waited;
    lock_from_start("first lock");
    // stop 300 cycles into the first monitor window
    cycles(300);
    if (level) @(posedge refclk);
    else @(negedge refclk);
    stopped_at = $realtime;
    edges_at_stop = div8_edges;
    reference_runs = 1'b0;
    fork
      wait (lock === 1'b0);
      #(100 * ReferencePs);
    join_any
    disable fork;
    check($sformatf("LOCK falls within %0d DIV8 cycles of the last reference edge (%0d)",
                    DivWatchLimit, div8_edges - edges_at_stop),
          lock === 1'b0 && div8_edges - edges_at_stop <= DivWatchLimit);
    #(gap_ps - ($realtime - stopped_at));
    check("reference level held", refclk === level);
    check("LOCK low through the gap", lock === 1'b0);
    check("detectors off through the gap", pd_en === 1'b0 && fd_en === 1'b0);
    reference_runs = 1'b1;
    wait_lock(LockLimit, locked);
    check("locks again after the gap", locked);
    check_status("after the gap: LOCK and LOL_STICKY", {1'b0, StateLock, 4'b0011}, 8'hff);
    // stay two monitor windows in lock, where the wrapped count set CAL_FAIL before
    waited = 0;
    while (lock && !cal_fail && !alarm && waited < 2 * MonitorCycles + 100) begin
      @(posedge refclk);
      waited++;
    end
    check("two windows in lock after the gap, no CAL_FAIL or ALARM",
          lock === 1'b1 && cal_fail === 1'b0 && alarm === 1'b0);
  endtask

  initial begin
    int step_ppm, gap_ns, level, alarmed, phase, from, latest, ratio_permille, timeouts;
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "";
    if (!$value$plusargs("step_ppm=%d", step_ppm)) step_ppm = 0;
    if (!$value$plusargs("alarm=%d", alarmed)) alarmed = 0;
    if (!$value$plusargs("gap_ns=%d", gap_ns)) gap_ns = 0;
    if (!$value$plusargs("level=%d", level)) level = 0;
    if (!$value$plusargs("phase=%d", phase)) phase = 0;
    if (!$value$plusargs("from=%d", from)) from = 0;
    if (!$value$plusargs("latest=%d", latest)) latest = 2 * MonitorCycles;
    if (!$value$plusargs("ratio_permille=%d", ratio_permille)) ratio_permille = 0;
    if (!$value$plusargs("timeouts=%d", timeouts)) timeouts = 0;
    $display("scenario %s", scenario);

    if (scenario == "reset_during_search") begin
      reset_during(StateSearch, "reset in search");
    end else if (scenario == "reset_during_closure") begin
      reset_during(StateClose, "reset in closure");
    end else if (scenario == "restart_during_search" || scenario == "enable_low_during_search"
                 || scenario == "manual_during_search" || scenario == "hold_during_search") begin
      write_during_search(scenario);
    end else if (scenario == "two_losses") begin
      start();
      losses(2, 100);
    end else if (scenario == "three_losses") begin
      start();
      losses(3, 100);
    end else if (scenario == "loss_count_clears") begin
      start();
      count_clears();
    end else if (scenario == "alarm_in_lock") begin
      start();
      alarm_in_lock();
    end else if (scenario == "monitor_step" && step_ppm != 0) begin
      start();
      monitor_step(step_ppm, alarmed != 0);
    end else if (scenario == "stopped_under_hold") begin
      start();
      stopped_under_hold(latest);
    end else if (scenario == "reference_gap" && gap_ns > 0) begin
      start();
      reference_gap(level != 0, gap_ns * 1000.0);
    end else if (scenario == "manual_cleared") begin
      start();
      manual_cleared(phase);
    end else if (scenario == "hold_unlocked") begin
      hold_unlocked(from);
    end else if (scenario == "stopped_in_gap") begin
      start();
      stopped_in_gap();
    end else if (scenario == "slow_divider" && ratio_permille > 0) begin
      slow_divider(ratio_permille);
    end else if (scenario == "gap_closes" && gap_ns > 0) begin
      start();
      gap_closes(gap_ns * 1000.0, timeouts != 0);
    end else begin
      $display("unknown scenario or missing setting");
      failures++;
    end

    check("no unknown output after reset", unknowns == 0);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
