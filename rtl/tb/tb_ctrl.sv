//------------------------------------------------------------------------------
// tb_ctrl.sv   self-checking unit bench of sumloc_ctrl
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_ctrl;

  //---- states ----------------------------------------------------------------
  localparam logic [3:0] S_RESET   = 4'd0,
                         S_SEARCH  = 4'd3,
                         S_FLL     = 4'd5,
                         S_LOCKED  = 4'd8,
                         S_REARM   = 4'd9,
                         S_FAIL    = 4'd10,
                         S_STANDBY = 4'd11,
                         S_WAKE    = 4'd12;

  localparam real COLD_LOCK_NS = 50000.0;
  localparam real PUMP_LEAD_NS = 60.0;

  //---- DUT and plant ---------------------------------------------------------
  logic       clk_ctrl, rst_n, d64, win_lo, win_hi, standby, we;
  logic [3:0] addr;
  logic [7:0] wdata, rdata;
  logic [4:0] band;
  logic       en_ref, en_vco, en_sspd, en_pump, en_fll, en_div, en_lpf, en_clk;
  logic       hold, preset0, preset1, rst_div, lock, cal_fail, ref_lost, fire;
  logic [3:0] state;

  sumloc_ctrl dut (.*);

  plant plant (
    .band     (band),
    .en_ref   (en_ref),
    .en_vco   (en_vco),
    .en_sspd  (en_sspd),
    .en_pump  (en_pump),
    .en_fll   (en_fll),
    .en_div   (en_div),
    .en_lpf   (en_lpf),
    .en_clk   (en_clk),
    .hold     (hold),
    .preset0  (preset0),
    .preset1  (preset1),
    .rst_div  (rst_div),
    .clk_ctrl (clk_ctrl),
    .d64      (d64),
    .win_lo   (win_lo),
    .win_hi   (win_hi),
    .fire     (fire)
  );

  //---- bookkeeping -----------------------------------------------------------
  string case_name;
  int    checks   = 0;
  int    failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok)
      failures++;
    $display("check %s: %s", what, ok ? "pass" : "fail");
  endtask

  //---- rules watched through every case --------------------------------------
  int  rule_div      = 0;
  int  rule_handoff  = 0;
  int  rule_fll_lock = 0;
  int  handoffs      = 0;
  int  lock_drops    = 0;
  int  fll_rises     = 0;
  int  search_entries = 0;
  real pump_rise     = 0.0;
  bit  fll_bands [32];

  // sampled 1 ps after each change, once the output gates have settled
  always @(en_div or rst_div)
    #0.001 if (rst_n === 1'b1 && en_div !== 1'b1 && rst_div !== 1'b1)
      rule_div++;

  always @(posedge en_pump)
    pump_rise = $realtime;

  // pump lead: hold at en_pump's rise, hold's fall, first pulse after en_pump's rise
  real pump_on_ns  = -1.0;
  real hold_off_ns = -1.0;
  real fire_ns     = -1.0;
  bit  pump_held   = 1'b0;
  int  rule_lead   = 0;

  always @(posedge en_pump)
    #0.001 begin
      pump_on_ns = $realtime - 0.001;
      pump_held  = hold === 1'b1;
    end

  always @(negedge en_pump)
    fire_ns = -1.0;

  always @(posedge fire)
    if (fire_ns < 0.0)
      fire_ns = $realtime;

  always @(negedge hold)
    if (rst_n === 1'b1) begin
      hold_off_ns = $realtime;
      if (en_pump !== 1'b1 || $realtime - pump_rise < PUMP_LEAD_NS)
        rule_lead++;
    end

  always @(posedge en_fll)
    fll_rises++;

  always @(negedge en_fll)
    if (en_pump === 1'b1) begin
      handoffs++;
      if ($realtime - pump_rise < PUMP_LEAD_NS)
        rule_handoff++;
    end

  always @(lock or en_fll)
    if (lock === 1'b1 && en_fll !== 1'b0)
      rule_fll_lock++;

  always @(negedge lock)
    if (rst_n === 1'b1)
      lock_drops++;

  always @(state)
    if (state == S_SEARCH)
      search_entries++;

  always @(posedge clk_ctrl)
    if (state == S_FLL)
      fll_bands[band] = 1'b1;

  //---- helpers -----------------------------------------------------------------
  task automatic wait_for(input bit which_lock, input real limit_ns, output bit seen, output real when_ns);
    real start;
    start = $realtime;
    seen  = 1'b0;
    when_ns = -1.0;
    while ($realtime - start < limit_ns) begin
      if ((which_lock && lock === 1'b1) || (!which_lock && cal_fail === 1'b1)) begin
        seen    = 1'b1;
        when_ns = $realtime - start;
        break;
      end
      #10;
    end
  endtask

  task automatic wait_state(input logic [3:0] wanted, input real limit_ns, output bit seen);
    real start;
    start = $realtime;
    seen  = 1'b0;
    while ($realtime - start < limit_ns) begin
      if (state === wanted) begin
        seen = 1'b1;
        break;
      end
      #2;
    end
  endtask

  task automatic reg_write(input logic [3:0] a, input logic [7:0] d);
    @(negedge clk_ctrl);
    addr  = a;
    wdata = d;
    we    = 1'b1;
    @(negedge clk_ctrl);
    we    = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] a, output logic [7:0] d);
    @(negedge clk_ctrl);
    addr = a;
    @(negedge clk_ctrl);
    d = rdata;
  endtask

  function automatic bit in_window();
    return plant.vtune > 0.3 && plant.vtune < 0.9;
  endfunction

  function automatic bit on_target();
    real error;
    error = plant.f_vco - 32.0 * plant.f_ref;
    return error < 1e3 && error > -1e3;
  endfunction

  task automatic start_up(input real f_ref_hz);
    plant.f_ref = f_ref_hz;
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;
  endtask

  task automatic cold_lock(input real f_ref_hz);
    bit  seen;
    real t;
    start_up(f_ref_hz);
    wait_for(1'b1, COLD_LOCK_NS, seen, t);
    $display("cold lock at %0.2f MHz: %0.2f us, band %0d, vtune %0.3f V", f_ref_hz / 1e6, t / 1e3, band, plant.vtune);
    check(seen, "lock within 50 us");
  endtask

  task automatic lock_then_settle(input real f_ref_hz);
    cold_lock(f_ref_hz);
    #2000;
  endtask

  //---- cases -------------------------------------------------------------------
  task automatic case_pump_gate;
    bit  seen;
    real t;
    cold_lock(250e6);
    $display("handoff: hold %0d at en_pump's rise, first pulse %0.3f ns after it", pump_held, fire_ns - pump_on_ns);
    check(!pump_held && hold === 1'b0, "handoff: hold already low when en_pump rises");
    check(fire_ns >= 0.0 && fire_ns - pump_on_ns < 0.01, "handoff: pulses from en_pump's rise");
    #2000;
    standby = 1'b1;
    #20000;
    check(state == S_STANDBY && fire === 1'b0, "standby: no pulses");
    plant.wake_phase = 23;
    standby = 1'b0;
    wait_for(1'b1, 10000.0, seen, t);
    $display("wake: hold %0d at en_pump's rise, hold falls %0.1f ns later, first pulse %0.3f ns after the fall",
             pump_held, hold_off_ns - pump_on_ns, fire_ns - hold_off_ns);
    check(pump_held, "wake: en_pump rises while the filter is held");
    check(hold_off_ns - pump_on_ns >= PUMP_LEAD_NS, "wake: en_pump leads the fall of hold by 60 ns or more");
    check(fire_ns >= 0.0 && fire_ns - hold_off_ns >= 0.0 && fire_ns - hold_off_ns < 0.01,
          "wake: no pulse until hold falls, pulses from its fall");
    check(seen && on_target(), "relock after the wake");
  endtask

  task automatic case_cold(input real f_ref_hz);
    int drops;
    cold_lock(f_ref_hz);
    check(cal_fail === 1'b0, "no cal_fail");
    check(en_fll === 1'b0 && en_pump === 1'b1 && handoffs == 1, "one handoff: FLL pump off, SSPD pump on");
    check(in_window(), "lock point inside the window");
    check(on_target(), "VCO on 32 f_ref");
    drops = lock_drops;
    #20000;
    check(lock === 1'b1 && lock_drops == drops, "lock held 20 us");
  endtask

  task automatic case_unreachable(input real f_ref_hz, input logic [4:0] nearest);
    bit  seen;
    real t;
    start_up(f_ref_hz);
    wait_for(1'b0, COLD_LOCK_NS, seen, t);
    $display("cal_fail at %0.2f MHz after %0.2f us, band %0d", f_ref_hz / 1e6, t / 1e3, band);
    check(seen, "cal_fail within 50 us");
    #10000;
    check(lock_drops == 0 && lock === 1'b0, "lock never asserted");
    check(band == nearest, $sformatf("nearest band %0d kept", nearest));
    check(en_fll === 1'b1 && state == S_FAIL, "loop left in FLL");
  endtask

  task automatic case_ref_step;
    bit  seen, rearmed;
    real t;
    int  rises;
    lock_then_settle(250e6);
    rises = fll_rises;
    plant.f_ref = 250e6 * 1.005;
    t = $realtime;
    while (lock === 1'b1 && $realtime - t < 10000.0)
      #10;
    $display("lock cleared %0.2f us after a 0.5 %% step", ($realtime - t) / 1e3);
    check(lock === 1'b0 && $realtime - t < 5000.0, "lock cleared within 5 us of the step");
    wait_for(1'b1, 30000.0, seen, t);
    rearmed = fll_rises > rises;
    $display("relocked after %0.2f us, band %0d, vtune %0.3f V", t / 1e3, band, plant.vtune);
    check(rearmed, "FLL re-armed");
    check(seen && on_target(), "relocked on the new reference");
    check(cal_fail === 1'b0, "no cal_fail");
  endtask

  task automatic case_stop(input bit in_lock, input bit whole_vco);
    bit  seen;
    real t, t_stop;
    if (in_lock) begin
      lock_then_settle(250e6);
    end else begin
      start_up(250e6);
      #5000;
      check(state == S_SEARCH, "stopped during the search");
    end
    t_stop = $realtime;
    if (whole_vco)
      plant.vco_stop = 1'b1;
    else
      plant.div_stop = 1'b1;
    if (in_lock) begin
      while (lock === 1'b1 && $realtime - t_stop < 5000.0)
        #2;
      $display("lock cleared %0.0f ns after the stop", $realtime - t_stop);
      check(lock === 1'b0 && $realtime - t_stop < 1000.0, "lock cleared within 1 us");
    end
    wait_for(1'b0, 30000.0, seen, t);
    $display("cal_fail %0.2f us after the stop", ($realtime - t_stop) / 1e3);
    check(seen, "cal_fail raised");
    check(lock === 1'b0, "lock low");
  endtask

  task automatic case_ref_lost;
    bit  seen;
    real t, t_off, v_before;
    lock_then_settle(250e6);
    v_before = plant.vtune;
    t_off = $realtime;
    plant.ref_on = 1'b0;
    while (ref_lost !== 1'b1 && $realtime - t_off < 2000.0)
      #1;
    $display("ref_lost %0.0f ns after the reference stopped", $realtime - t_off);
    check(ref_lost === 1'b1 && $realtime - t_off < 250.0, "ref_lost within 16 /64 cycles and the last clk_ctrl edge");
    check(lock === 1'b0 && en_pump === 1'b0 && en_fll === 1'b0, "lock and both pumps off");
    #3000;
    check(ref_lost === 1'b1 && en_fll === 1'b0, "pumps stay off while the reference is away");
    check(plant.vtune - v_before < 0.01 && v_before - plant.vtune < 0.01, "vtune held within 10 mV");
    plant.ref_on = 1'b1;
    wait_state(S_SEARCH, 1000.0, seen);
    check(seen, "search restarts when the reference returns");
    check(ref_lost === 1'b0, "ref_lost cleared");
    wait_for(1'b1, COLD_LOCK_NS, seen, t);
    $display("relocked %0.2f us after the search restarted", t / 1e3);
    check(seen && on_target(), "relocked");
  endtask

  task automatic case_standby(input int seed);
    bit   seen, held;
    real  t;
    int   rises, phase, state_seed;
    logic [4:0] band_held;
    lock_then_settle(250e6);
    state_seed = seed;
    for (int i = 0; i < 3; i++) begin
      band_held = band;
      standby = 1'b1;
      #20000;
      held = hold === 1'b1 && en_vco === 1'b0 && en_pump === 1'b0 && en_fll === 1'b0 &&
             en_div === 1'b0 && rst_div === 1'b1 && en_ref === 1'b0 && en_clk === 1'b0 &&
             en_sspd === 1'b0 && en_lpf === 1'b1 && band === band_held && state == S_STANDBY;
      check(held, "standby: blocks off, hold on, band held");
      phase = $urandom(state_seed) % 64;
      plant.wake_phase = phase;
      rises = fll_rises;
      standby = 1'b0;
      wait_for(1'b1, 10000.0, seen, t);
      $display("wake %0d: divider phase %0d VCO cycles, lock flag after %0.2f us", i, phase, t / 1e3);
      check(seen && on_target() && band === band_held, "relock in the held band");
      check(fll_rises == rises, "FLL stayed off through the wake");
      #2000;
    end
  endtask

  task automatic case_wake_fallback;
    bit  seen, searched;
    real t;
    int  rises, entries;
    lock_then_settle(250e6);
    standby = 1'b1;
    #20000;
    plant.f_offset = 60e6;
    rises = fll_rises;
    entries = search_entries;
    plant.wake_phase = 17;
    standby = 1'b0;
    wait_for(1'b1, COLD_LOCK_NS, seen, t);
    searched = search_entries > entries;
    $display("relock after a 60 MHz shift: %0.2f us, band %0d, vtune %0.3f V", t / 1e3, band, plant.vtune);
    check(fll_rises > rises, "failed relock re-arms the FLL");
    check(searched, "then the search runs");
    check(seen && on_target() && in_window(), "locked again inside the window");
  endtask

  task automatic case_window_reject;
    bit  seen;
    real t;
    // Comparators moved up to 0.45 V: band 12 reaches 32 f_ref at 0.37 V,
    // inside the presets but under the low trip, so band 13 must be taken.
    plant.trip_low = 0.45;
    start_up(250.09375e6);
    wait_for(1'b1, COLD_LOCK_NS, seen, t);
    $display("lock %0.2f us, band %0d, vtune %0.3f V, FLL tried band 12: %0d", t / 1e3, band, plant.vtune, fll_bands[12]);
    check(seen, "lock within 50 us");
    check(fll_bands[12] && band == 5'd13, "band 12 tried in FLL and given up for 13");
    check(plant.vtune > 0.45 && plant.vtune < 0.9, "lock point inside the moved window");
  endtask

  task automatic case_window_reject_two;
    bit  seen;
    real t;
    // Comparators moved up to 0.7 V, above band 13's lock point (0.652 V): the
    // search ends on band 12, so the FLL must give up 12 and 13 for band 14.
    plant.trip_low = 0.7;
    start_up(250.09375e6);
    wait_for(1'b1, COLD_LOCK_NS, seen, t);
    $display("lock %0.2f us, band %0d, vtune %0.3f V, FLL tried bands 12 and 13: %0d %0d",
             t / 1e3, band, plant.vtune, fll_bands[12], fll_bands[13]);
    check(seen, "lock within 50 us");
    check(fll_bands[12] && fll_bands[13] && band == 5'd14, "bands 12 and 13 tried in FLL and given up for 14");
    check(plant.vtune > 0.7 && plant.vtune < 0.9, "lock point inside the moved window");
  endtask

  task automatic case_window_gap;
    bit  seen;
    real t;
    // With Kvco at 0.3 of nominal the bands no longer overlap inside the
    // window: 32 f_ref lies 11.5 MHz under band 12 at mid vtune, below its
    // low trip and above the high trip of band 13.
    plant.kv_scale = 0.3;
    start_up(250.421875e6);
    wait_for(1'b0, COLD_LOCK_NS, seen, t);
    $display("cal_fail after %0.2f us, band %0d, vtune %0.3f V", t / 1e3, band, plant.vtune);
    check(seen, "cal_fail when no lock point is inside the window");
    check(lock_drops == 0 && lock === 1'b0, "lock never asserted");
    check(en_fll === 1'b1, "loop left in FLL");
  endtask

  task automatic case_drift;
    bit  seen, searched;
    real t;
    int  entries;
    lock_then_settle(250e6);
    entries = search_entries;
    // 2 MHz/us downward, as a slow temperature drift the sampling loop follows
    for (int i = 0; i < 600 && search_entries == entries; i++) begin
      plant.f_offset = plant.f_offset - 0.2e6;
      #100;
    end
    searched = search_entries > entries;
    $display("search restarted at vtune %0.3f V after %0.1f MHz of drift", plant.vtune, -plant.f_offset / 1e6);
    check(searched, "vtune leaving the window restarts the search");
    wait_for(1'b1, COLD_LOCK_NS, seen, t);
    $display("relock %0.2f us later: band %0d, vtune %0.3f V", t / 1e3, band, plant.vtune);
    check(seen && on_target() && in_window(), "locked again inside the window");
  endtask

  task automatic case_ref_lost_search;
    bit  seen;
    real t;
    start_up(250e6);
    #8000;
    check(state == S_SEARCH, "reference stopped during the search");
    plant.ref_on = 1'b0;
    #2000;
    check(ref_lost === 1'b1 && lock === 1'b0 && en_fll === 1'b0 && en_pump === 1'b0, "ref_lost with both pumps off");
    plant.ref_on = 1'b1;
    wait_for(1'b1, COLD_LOCK_NS, seen, t);
    $display("lock %0.2f us after the reference returned", t / 1e3);
    check(seen && on_target() && ref_lost === 1'b0, "search restarts and locks");
  endtask

  task automatic case_standby_search;
    bit  seen;
    real t;
    int  entries;
    start_up(250e6);
    #8000;
    check(state == S_SEARCH, "standby requested during the search");
    standby = 1'b1;
    #5000;
    check(state == S_STANDBY && hold === 1'b1 && en_vco === 1'b0, "standby entered");
    entries = search_entries;
    standby = 1'b0;
    wait_for(1'b1, COLD_LOCK_NS, seen, t);
    $display("lock %0.2f us after the wake", t / 1e3);
    check(search_entries > entries, "an uncalibrated wake runs the search");
    check(seen && on_target() && in_window(), "locks");
  endtask

  task automatic case_reset_search;
    bit  seen, cleared;
    real t;
    start_up(250e6);
    #6000;
    check(state == S_SEARCH, "reset given during the search");
    #3.3;
    rst_n = 1'b0;
    #0.1;
    cleared = state == S_RESET && band == 5'd16 && !en_vco && !en_pump && !en_fll && !en_div &&
              rst_div && !lock && !cal_fail && !hold && !preset0 && !preset1 && !en_lpf;
    check(cleared, "outputs at reset values before any clock edge");
    #200;
    rst_n = 1'b1;
    wait_for(1'b1, COLD_LOCK_NS, seen, t);
    $display("lock %0.2f us after release", t / 1e3);
    check(seen && on_target(), "locks after the release");
  endtask

  task automatic case_registers;
    bit          seen, ok;
    real         t;
    logic [7:0]  value;
    logic [7:0]  defaults [14] = '{8'h00, 8'h00, 8'h10, 8'h10, 8'd32, 8'd64, 8'd16,
                                   8'h11, 8'd2, 8'd20, 8'd16, 8'd8, 8'h00, 8'h00};
    start_up(250e6);
    #200;
    ok = 1'b1;
    for (int a = 2; a < 12; a++) begin
      reg_read(a[3:0], value);
      if (value !== defaults[a]) begin
        ok = 1'b0;
        $display("register %0d reads %h, default %h", a, value, defaults[a]);
      end
    end
    check(ok, "defaults");
    reg_write(4'h3, 8'd14);
    reg_write(4'h0, 8'h02);
    reg_read(4'h3, value);
    check(value == 8'd14, "manual band reads back");
    wait_for(1'b1, COLD_LOCK_NS, seen, t);
    check(seen && band == 5'd14 && on_target(), "locks in the manual band");
    reg_read(4'h1, value);
    check(value == {S_LOCKED, 1'b0, 1'b0, 1'b0, 1'b1}, "status reads locked");
    reg_write(4'h0, 8'h00);
    reg_write(4'h0, 8'h08);
    wait_state(S_SEARCH, 200.0, seen);
    check(seen, "recalibration starts the search");
    wait_for(1'b1, COLD_LOCK_NS, seen, t);
    check(seen && band != 5'd14 && on_target(), "locks in the searched band");
    reg_write(4'h0, 8'h04);
    wait_state(S_STANDBY, 200.0, seen);
    check(seen && hold === 1'b1, "standby by register");
    reg_write(4'h0, 8'h00);
    wait_for(1'b1, 10000.0, seen, t);
    check(seen, "wake by register");
    reg_write(4'h0, 8'h01);
    wait_state(S_RESET, 200.0, seen);
    check(seen, "soft reset");
    wait_for(1'b1, COLD_LOCK_NS, seen, t);
    check(seen, "locks after the soft reset");
  endtask

  //---- run -----------------------------------------------------------------------
  initial begin
    rst_n   = 1'b0;
    standby = 1'b0;
    we      = 1'b0;
    addr    = '0;
    wdata   = '0;
    if (!$value$plusargs("case=%s", case_name))
      case_name = "cold_250";

    if      (case_name == "cold_247")          case_cold(247e6);
    else if (case_name == "cold_250")          case_cold(250e6);
    else if (case_name == "cold_253")          case_cold(253e6);
    else if (case_name == "unreachable_high")  case_unreachable(272e6, 5'd0);
    else if (case_name == "unreachable_low")   case_unreachable(225e6, 5'd31);
    else if (case_name == "ref_step")          case_ref_step();
    else if (case_name == "vco_stop_lock")     case_stop(1'b1, 1'b1);
    else if (case_name == "div_stop_lock")     case_stop(1'b1, 1'b0);
    else if (case_name == "vco_stop_search")   case_stop(1'b0, 1'b1);
    else if (case_name == "div_stop_search")   case_stop(1'b0, 1'b0);
    else if (case_name == "ref_lost")          case_ref_lost();
    else if (case_name == "standby_wake")      case_standby(7);
    else if (case_name == "wake_fallback")     case_wake_fallback();
    else if (case_name == "window_reject")     case_window_reject();
    else if (case_name == "window_reject_two") case_window_reject_two();
    else if (case_name == "window_gap")        case_window_gap();
    else if (case_name == "drift_edge")        case_drift();
    else if (case_name == "ref_lost_search")   case_ref_lost_search();
    else if (case_name == "standby_search")    case_standby_search();
    else if (case_name == "reset_search")      case_reset_search();
    else if (case_name == "registers")         case_registers();
    else if (case_name == "pump_gate")         case_pump_gate();
    else begin
      $display("unknown case %s", case_name);
      failures++;
    end

    check(rule_div == 0, "rst_div high whenever en_div is low");
    check(rule_handoff == 0, "en_pump on at least 60 ns before each handoff");
    check(rule_lead == 0, "en_pump on at least 60 ns before hold falls");
    check(rule_fll_lock == 0, "FLL pump off whenever lock is high");
    $display("case %s: %s (%0d checks, %0d failed)", case_name, failures == 0 ? "pass" : "fail", checks, failures);
    $finish;
  end

endmodule
