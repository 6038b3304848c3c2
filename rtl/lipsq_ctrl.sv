// Lipsq control logic

module lipsq_ctrl #(
  // largest end-band count error, in counts of 128, that the fine range can still correct
  // The default takes the least fine range of the ring bench on the part without offsets,
  // 9.79 % at ss, less 1 % (11.2 counts), rounded down. A part short of it fails in closure.
  parameter int unsigned EndBandLimit = 11
) (
  input  logic       REFCLK,
  input  logic       RST_N,
  input  logic       DIV8,
  input  logic       OOR,
  input  logic [2:0] REG_ADDR,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] REG_WDATA,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic       REG_WE,
  output logic [7:0] REG_RDATA,
  output logic [3:0] BAND,
  output logic       PRESET,
  output logic       SETTLE,
  output logic       BIAS_EN,
  output logic       PD_EN,
  output logic       FD_EN,
  output logic       LOCK,
  output logic       ALARM,
  output logic       CAL_FAIL
);

  // sequence lengths in reference cycles
  localparam int unsigned CountWidth = 14;
  localparam int unsigned BiasCycles = 32;
  localparam int unsigned SettleCycles = 8;
  localparam int unsigned ShortCycles = 32;
  localparam int unsigned LongCycles = 64;
  localparam int unsigned StoppedFloor = 8;
  localparam int unsigned LockCycles = 64;
  localparam int unsigned LockMargin = 2;
  localparam int unsigned CloseCycles = 750 + LockCycles;
  localparam int unsigned HealthyCycles = 1024;
  localparam int unsigned MonitorCycles = 1024;
  localparam int unsigned MonitorMargin = 10;
  localparam int unsigned WatchCycles = 8;
  localparam int unsigned GapLimit = 16;
  localparam int unsigned GapFreeCycles = 256;

  // DIV8 gives two edges a reference cycle in lock
  localparam int unsigned ShortTarget = 2 * ShortCycles;
  localparam int unsigned LongTarget = 2 * LongCycles;
  localparam int unsigned MonitorTarget = 2 * MonitorCycles;
  localparam logic [3:0] StartBand = 4'd8;

  // register map
  localparam logic [2:0] AddrCtrl = 3'd0;
  localparam logic [2:0] AddrBandSet = 3'd1;
  localparam logic [2:0] AddrStatus = 3'd2;
  localparam logic [2:0] AddrBand = 3'd3;
  localparam logic [2:0] AddrMonLow = 3'd4;
  localparam logic [2:0] AddrMonHigh = 3'd5;

  typedef enum logic [2:0] {
    StateOff    = 3'd0,
    StateBias   = 3'd1,
    StateSearch = 3'd2,
    StateClose  = 3'd3,
    StateLock   = 3'd4,
    StateHold   = 3'd5,
    StateFail   = 3'd6
  } state_e;

  logic                  clk, rst_n;
  logic [1:0]            reset_q;
  logic [CountWidth-1:0] div_count;

  logic       enable_q, restart_q, manual_q, monitor_q, hold_q;
  logic [3:0] band_set_q;
  logic       lol_sticky_q, alarm_q;
  logic [7:0] mon_high_q;
  logic       write_ctrl, write_band_set, write_status;

  state_e                state_q, state_prev_q;
  logic [10:0]           timer_q;
  logic [2:0]            step_q;
  logic                  counting_q;
  logic [3:0]            band_q, kept_band_q;
  logic [CountWidth-1:0] start_q, kept_count_q;
  logic [1:0]            fail_count_q;
  logic [1:0]            oor_sync_q;
  logic                  oor_q;
  logic                  ref_toggle_q, ref_lost;
  logic [1:0]            ref_gap_q;
  logic                  gap_set, ref_gap, lock_q, pd_en_q, fd_en_q;
  logic [4:0]            gap_cycles_q;
  logic [7:0]            gap_free_q;
  logic                  gap_stuck;
  logic [6:0]            oor_low_q;

  logic [CountWidth-1:0] search_count, search_length, search_target;
  logic                  search_done, search_fast;
  logic [3:0]            final_band;
  logic [CountWidth-1:0] final_count;
  logic                  final_out_of_reach;

  logic                  lock_running_q, lock_window_ok_q;
  logic [5:0]            lock_timer_q;
  logic [CountWidth-1:0] lock_start_q, lock_count;
  logic                  lock_judge, lock_stopped;

  logic                  mon_active, mon_running_q, hold_locked_q;
  logic [10:0]           mon_timer_q;
  logic [CountWidth-1:0] mon_start_q, mon_count, mon_count_q;
  logic                  mon_judge, mon_alarm;

  logic [7:0] read_data;

  // distance of a count from its target
  function automatic logic [CountWidth-1:0] distance(input logic [CountWidth-1:0] count,
                                                     input logic [CountWidth-1:0] target);
    distance = (count > target) ? count - target : target - count;
  endfunction

  // release the reset on the reference
  assign clk = REFCLK;

  always_ff @(posedge clk or negedge RST_N) begin
    if (!RST_N) reset_q <= 2'b00;
    else reset_q <= {reset_q[0], 1'b1};
  end

  assign rst_n = reset_q[1];

  // toggle on every reference edge for the watchdog
  // The toggle takes the pin reset, so it runs before the reset synchroniser releases.
  always_ff @(posedge clk or negedge RST_N) begin
    if (!RST_N) ref_toggle_q <= 1'b0;
    else ref_toggle_q <= ~ref_toggle_q;
  end

  // count DIV8 and watch the reference in the DIV8 domain
  lipsq_div_count #(
    .Width      (CountWidth),
    .WatchCycles(WatchCycles)
  ) u_div_count (
    .clk_i          (clk),
    .rst_ni         (RST_N),
    .div8_i         (DIV8),
    .ref_toggle_i   (ref_toggle_q),
    .count_o        (div_count),
    .ref_lost_o     (ref_lost)
  );

  // hold a reference gap until two edges after the reference returns
  // The watchdog sets this pair without a reference edge, as a reset
  // synchroniser would, so LOCK falls while the reference is stopped. The pin
  // reset sets it too, and it clears on the edge that releases rst_n.
  assign gap_set = ref_lost || !RST_N;

  always_ff @(posedge clk or posedge gap_set) begin
    if (gap_set) ref_gap_q <= 2'b11;
    else ref_gap_q <= {ref_gap_q[0], 1'b0};
  end

  assign ref_gap = ref_gap_q[1];

  // count reference edges that find the gap flag still set
  // Only a stopped DIV8 domain keeps the flag set while the reference runs.
  // The count clears after 256 cycles free of the flag, not at once, because a
  // DIV8 near a quarter or an eighth of its lock rate aliases in the watchdog
  // and sets the flag in short bursts.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gap_cycles_q <= '0;
      gap_free_q   <= '0;
    end else if (!enable_q || restart_q) begin
      gap_cycles_q <= '0;
      gap_free_q   <= '0;
    end else if (ref_gap) begin
      gap_free_q <= '0;
      if (!gap_stuck) gap_cycles_q <= gap_cycles_q + 1'b1;
    end else if (gap_free_q == 8'(GapFreeCycles - 1)) begin
      gap_cycles_q <= '0;
    end else begin
      gap_free_q <= gap_free_q + 1'b1;
    end
  end

  assign gap_stuck = gap_cycles_q == 5'(GapLimit);

  // synchronise OOR
  // fd's flop sets OOR from the buffered reference, tens of picoseconds after
  // the edge that samples it here.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) oor_sync_q <= 2'b00;
    else oor_sync_q <= {oor_sync_q[0], OOR};
  end

  assign oor_q = oor_sync_q[1];

  // write the control registers
  assign write_ctrl = REG_WE && (REG_ADDR == AddrCtrl);
  assign write_band_set = REG_WE && (REG_ADDR == AddrBandSet);
  assign write_status = REG_WE && (REG_ADDR == AddrStatus);

  // ENABLE and MONITOR_ENABLE come up set, so the PLL locks from reset with no register write.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_q   <= 1'b1;
      restart_q  <= 1'b0;
      manual_q   <= 1'b0;
      monitor_q  <= 1'b1;
      hold_q     <= 1'b0;
      band_set_q <= StartBand;
    end else begin
      restart_q <= write_ctrl && REG_WDATA[1];
      if (write_ctrl) begin
        enable_q  <= REG_WDATA[0];
        manual_q  <= REG_WDATA[2];
        monitor_q <= REG_WDATA[3];
        hold_q    <= REG_WDATA[4];
      end
      if (write_band_set) band_set_q <= REG_WDATA[3:0];
    end
  end

  // time the search counts
  assign search_length = (step_q >= 3'd3) ? CountWidth'(LongCycles) : CountWidth'(ShortCycles);
  assign search_target = search_length << 1;
  assign search_count = div_count - start_q;
  assign search_done = counting_q && (CountWidth'(timer_q) == search_length);
  assign search_fast = search_count > search_target;

  // keep the nearer of the last two codes
  always_comb begin
    if (step_q == 3'd4 && distance(search_count, search_target)
                          >= distance(kept_count_q, search_target)) begin
      final_band  = kept_band_q;
      final_count = kept_count_q;
    end else begin
      final_band  = band_q;
      final_count = search_count;
    end
  end

  // fail at an end band that the fine range can't pull in
  assign final_out_of_reach = (final_band == 4'd0 || final_band == 4'd15)
                              && distance(final_count, CountWidth'(LongTarget)) > CountWidth'(EndBandLimit);

  // count 32-cycle windows for lock detection
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_running_q   <= 1'b0;
      lock_window_ok_q <= 1'b0;
      lock_timer_q     <= '0;
      lock_start_q     <= '0;
    end else if (ref_gap || !(state_q == StateClose || state_q == StateLock || state_q == StateHold)) begin
      lock_running_q   <= 1'b0;
      lock_window_ok_q <= 1'b0;
    end else if (!lock_running_q || (state_q == StateClose && state_prev_q != StateClose)) begin
      lock_running_q   <= 1'b1;
      lock_window_ok_q <= 1'b0;
      lock_timer_q     <= 6'd1;
      lock_start_q     <= div_count;
    end else if (lock_judge) begin
      lock_window_ok_q <= distance(lock_count, CountWidth'(ShortTarget)) <= CountWidth'(LockMargin);
      lock_timer_q     <= 6'd1;
      lock_start_q     <= div_count;
    end else begin
      lock_timer_q <= lock_timer_q + 1'b1;
    end
  end

  assign lock_count = div_count - lock_start_q;
  assign lock_judge = lock_running_q && !ref_gap && (lock_timer_q == 6'(ShortCycles))
                      && !(state_q == StateClose && state_prev_q != StateClose);
  assign lock_stopped = lock_judge && (lock_count < CountWidth'(ShortCycles));

  // judge 1,024-cycle monitor windows
  // A window starts when LOCK rises or HOLD is entered, and the first full
  // window after that is the first one judged. A reference gap restarts the
  // window, because its count would span the gap. A HOLD entered from the
  // search or closure holds an unlocked oscillator, so the monitor stays off there.
  assign mon_active = monitor_q
                      && (state_q == StateLock || (state_q == StateHold && hold_locked_q));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mon_running_q <= 1'b0;
      mon_timer_q   <= '0;
      mon_start_q   <= '0;
      mon_count_q   <= '0;
    end else if (!mon_active || ref_gap) begin
      mon_running_q <= 1'b0;
    end else if (!mon_running_q || state_q != state_prev_q) begin
      mon_running_q <= 1'b1;
      mon_timer_q   <= 11'd1;
      mon_start_q   <= div_count;
    end else if (mon_judge) begin
      mon_count_q <= mon_count;
      mon_timer_q <= 11'd1;
      mon_start_q <= div_count;
    end else begin
      mon_timer_q <= mon_timer_q + 1'b1;
    end
  end

  assign mon_count = div_count - mon_start_q;
  assign mon_judge = mon_active && mon_running_q && !ref_gap && (state_q == state_prev_q)
                     && (mon_timer_q == 11'(MonitorCycles));
  assign mon_alarm = mon_judge && (distance(mon_count, CountWidth'(MonitorTarget))
                                   > CountWidth'(MonitorMargin));

  // step the sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q       <= StateOff;
      state_prev_q  <= StateOff;
      timer_q       <= '0;
      step_q        <= '0;
      counting_q    <= 1'b0;
      band_q        <= StartBand;
      kept_band_q   <= StartBand;
      start_q       <= '0;
      kept_count_q  <= '0;
      fail_count_q  <= '0;
      oor_low_q     <= '0;
      lol_sticky_q  <= 1'b0;
      hold_locked_q <= 1'b0;
    end else begin
      state_prev_q <= state_q;
      if (state_q != StateHold) hold_locked_q <= state_q == StateLock;
      timer_q <= timer_q + 1'b1;
      if (write_status && REG_WDATA[1]) lol_sticky_q <= 1'b0;

      if (!enable_q) begin
        state_q <= StateOff;
      end else if (restart_q || state_q == StateOff) begin
        state_q      <= StateBias;
        timer_q      <= 11'd1;
        band_q       <= manual_q ? band_set_q : StartBand;
        fail_count_q <= '0;
        lol_sticky_q <= 1'b0;
      end else if (gap_stuck) begin
        state_q <= StateFail;
      end else if (ref_gap && (state_q == StateClose || state_q == StateLock)) begin
        // Close again at the same band after a reference gap. PRESET stays low
        // so that closure starts from the VCTRL that the capacitors held, which
        // is nearer the lock than the preset. The gap counts no failure.
        state_q   <= StateClose;
        timer_q   <= 11'd1;
        oor_low_q <= '0;
        if (state_q == StateLock) lol_sticky_q <= 1'b1;
      end else if (ref_gap && (state_q == StateBias || state_q == StateSearch)) begin
        // start the search again, because its counts span the gap
        state_q <= StateBias;
        timer_q <= 11'd1;
        band_q  <= manual_q ? band_set_q : StartBand;
      end else if (lock_stopped) begin
        // A lock count below half its target means a stopped oscillator or divider.
        state_q <= StateFail;
      end else begin
        unique case (state_q)
          StateBias: begin
            if (timer_q == 11'(BiasCycles)) begin
              state_q    <= StateSearch;
              timer_q    <= 11'd1;
              step_q     <= '0;
              counting_q <= 1'b0;
            end
          end

          StateSearch: begin
            if (manual_q && (counting_q || band_q != band_set_q)) begin
              // take BAND_SET, also when MANUAL_BAND is written during the search
              band_q     <= band_set_q;
              step_q     <= '0;
              counting_q <= 1'b0;
              timer_q    <= 11'd1;
            end else if (!manual_q && !counting_q && step_q == '0 && band_q != StartBand) begin
              // search from band 8 when MANUAL_BAND is cleared before closure
              band_q  <= StartBand;
              timer_q <= 11'd1;
            end else if (!counting_q) begin
              if (timer_q == 11'(SettleCycles)) begin
                if (manual_q) begin
                  state_q   <= state_e'(hold_q ? StateHold : StateClose);
                  timer_q   <= 11'd1;
                  oor_low_q <= '0;
                end else begin
                  counting_q <= 1'b1;
                  timer_q    <= 11'd1;
                  start_q    <= div_count;
                end
              end
            end else if (search_done) begin
              counting_q <= 1'b0;
              timer_q    <= 11'd1;
              // Only the last two counts must reach half their target. The
              // first decisions may see a band far from the target, so there a
              // low floor tells a stopped oscillator from a slow band.
              if (search_count < ((step_q >= 3'd3) ? search_length : CountWidth'(StoppedFloor))) begin
                state_q <= StateFail;
              end else if (step_q < 3'd3) begin
                // step the code by 4, 2 and 1, up when the band is too fast
                if (search_fast) band_q <= band_q + (4'd4 >> step_q);
                else band_q <= band_q - (4'd4 >> step_q);
                step_q <= step_q + 1'b1;
              end else if (step_q == 3'd3 && !(search_fast && band_q == 4'd15)) begin
                kept_band_q  <= band_q;
                kept_count_q <= search_count;
                band_q       <= search_fast ? band_q + 4'd1 : band_q - 4'd1;
                step_q       <= 3'd4;
              end else begin
                band_q <= final_band;
                if (final_out_of_reach) begin
                  state_q <= StateFail;
                end else begin
                  state_q   <= state_e'(hold_q ? StateHold : StateClose);
                  oor_low_q <= '0;
                end
              end
            end
          end

          StateClose: begin
            oor_low_q <= oor_q ? '0 : (oor_low_q == 7'(LockCycles) ? oor_low_q : oor_low_q + 1'b1);
            if (hold_q) begin
              state_q <= StateHold;
            end else if (oor_low_q == 7'(LockCycles) && lock_window_ok_q && !oor_q) begin
              state_q <= StateLock;
              timer_q <= 11'd1;
            end else if (timer_q == 11'(CloseCycles)) begin
              // closure timed out, which counts as a failure
              lol_sticky_q <= 1'b1;
              fail_count_q <= fail_count_q + 1'b1;
              timer_q      <= 11'd1;
              oor_low_q    <= '0;
              if (fail_count_q == 2'd1) begin
                state_q    <= StateSearch;
                band_q     <= manual_q ? band_set_q : StartBand;
                step_q     <= '0;
                counting_q <= 1'b0;
              end else if (fail_count_q == 2'd2) begin
                state_q <= StateFail;
              end else begin
                state_q <= StateClose;
              end
            end
          end

          StateLock: begin
            if (timer_q == 11'(HealthyCycles)) begin
              fail_count_q <= '0;
              timer_q      <= timer_q;
            end
            if (hold_q) begin
              state_q <= StateHold;
            end else if (oor_q || mon_alarm) begin
              // lose lock, and count the failure
              lol_sticky_q <= 1'b1;
              fail_count_q <= fail_count_q + 1'b1;
              timer_q      <= 11'd1;
              oor_low_q    <= '0;
              if (fail_count_q == 2'd1) begin
                state_q    <= StateSearch;
                band_q     <= manual_q ? band_set_q : StartBand;
                step_q     <= '0;
                counting_q <= 1'b0;
              end else if (fail_count_q == 2'd2) begin
                state_q <= StateFail;
              end else begin
                state_q <= StateClose;
              end
            end
          end

          // Under HOLD an alarm sets only ALARM and OOR is ignored. Leaving HOLD
          // enters closure without counting a failure, because the loop was
          // opened on purpose.
          StateHold: begin
            if (!hold_q) begin
              state_q   <= StateClose;
              timer_q   <= 11'd1;
              oor_low_q <= '0;
            end
          end

          StateFail: ;

          default: state_q <= StateOff;
        endcase
      end
    end
  end

  // hold ALARM until cleared
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) alarm_q <= 1'b0;
    else if (restart_q || (state_q == StateHold && state_prev_q != StateHold)) alarm_q <= 1'b0;
    else if (mon_alarm) alarm_q <= 1'b1;
    else if (write_status && REG_WDATA[3]) alarm_q <= 1'b0;
  end

  // drive the analog enables from flops
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      BIAS_EN  <= 1'b0;
      SETTLE   <= 1'b0;
      PRESET   <= 1'b1;
      pd_en_q  <= 1'b0;
      fd_en_q  <= 1'b0;
      lock_q   <= 1'b0;
      CAL_FAIL <= 1'b0;
    end else begin
      BIAS_EN  <= state_q != StateOff;
      SETTLE   <= state_q == StateBias;
      PRESET   <= state_q == StateOff || state_q == StateBias || state_q == StateSearch
                  || state_q == StateFail;
      pd_en_q  <= state_q == StateClose || state_q == StateLock;
      fd_en_q  <= state_q == StateClose || state_q == StateLock;
      lock_q   <= state_q == StateLock;
      CAL_FAIL <= state_q == StateFail;
    end
  end

  // drop LOCK and open the loop at once in a reference gap
  // With the detectors off VCTRL stays on the filter capacitors instead of
  // running to a rail, so closure after the gap starts near the lock.
  assign LOCK = lock_q && !ref_gap;
  assign PD_EN = pd_en_q && !ref_gap;
  assign FD_EN = fd_en_q && !ref_gap;

  assign BAND = band_q;
  assign ALARM = alarm_q;

  // read the registers
  always_comb begin
    unique case (REG_ADDR)
      AddrCtrl:    read_data = {3'b000, hold_q, monitor_q, manual_q, 1'b0, enable_q};
      AddrBandSet: read_data = {4'b0000, band_set_q};
      AddrStatus:  read_data = {1'b0, state_q, alarm_q, CAL_FAIL, lol_sticky_q, LOCK};
      AddrBand:    read_data = {4'b0000, band_q};
      AddrMonLow:  read_data = mon_count_q[7:0];
      AddrMonHigh: read_data = mon_high_q;
      default:     read_data = 8'h00;
    endcase
  end

  // latch the high count byte with the low one, so a pair of reads never tears
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      REG_RDATA  <= 8'h00;
      mon_high_q <= 8'h00;
    end else begin
      REG_RDATA <= read_data;
      if (REG_ADDR == AddrMonLow) mon_high_q <= 8'(mon_count_q >> 8);
    end
  end

endmodule
