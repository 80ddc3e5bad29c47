//------------------------------------------------------------------------------
// plant.sv   behavioural VCO, dividers, filter and window for the unit bench
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module plant (
  input  logic [4:0] band,
  input  logic       en_ref,
  input  logic       en_vco,
  input  logic       en_sspd,
  input  logic       en_pump,
  input  logic       en_fll,
  input  logic       en_div,
  input  logic       en_lpf,
  input  logic       en_clk,
  input  logic       hold,
  input  logic       preset0,
  input  logic       preset1,
  input  logic       rst_div,
  output logic       clk_ctrl,
  output logic       d64,
  output logic       win_lo,
  output logic       win_hi,
  output logic       fire
);

  //---- oscillator ------------------------------------------------------------
  // Kvco is lower below mid vtune, as in the schematic's first cut.
  localparam real F_TOP     = 8.445e9;    // band 0 at 0.6 V
  localparam real BAND_STEP = 35e6;
  localparam real KV_LOW    = 96e6;       // Hz/V below 0.6 V
  localparam real KV_HIGH   = 250e6;      // Hz/V above 0.6 V
  localparam real V_MID     = 0.6;
  localparam real V_FLOOR   = 0.05;       // pump output limits
  localparam real V_CEIL    = 1.15;

  //---- loop --------------------------------------------------------------------
  localparam real DT        = 2.0;        // ns
  localparam real FLL_SLEW  = 0.3e-3;     // V/ns
  localparam real SSPD_TAU  = 100.0;      // ns
  localparam real PULL_IN   = 15e6;       // Hz at the VCO
  localparam real PRESET_TAU = 200.0;     // ns
  localparam real DROOP     = 1e-7;       // V/ns in hold

  //---- bench controls ----------------------------------------------------------
  real    f_ref      = 250e6;
  real    f_offset   = 0.0;
  real    kv_scale   = 1.0;
  real    trip_low   = 0.3;
  real    trip_high  = 0.9;
  bit     ref_on     = 1'b1;
  bit     vco_stop   = 1'b0;
  bit     div_stop   = 1'b0;
  int     wake_phase = 0;                 // VCO cycles, 0-63

  real    vtune      = 0.0;
  real    f_vco      = 0.0;

  function automatic real freq(input logic [4:0] b, input real v);
    real kv;
    kv = kv_scale * ((v < V_MID) ? KV_LOW : KV_HIGH);
    return F_TOP - BAND_STEP * b + kv * (v - V_MID) + f_offset;
  endfunction

  function automatic real lock_point(input logic [4:0] b, input real target);
    real base;
    base = F_TOP - BAND_STEP * b + f_offset;
    if (target < base)
      return V_MID + (target - base) / (kv_scale * KV_LOW);
    return V_MID + (target - base) / (kv_scale * KV_HIGH);
  endfunction

  function automatic real clamp(input real v);
    return (v < V_FLOOR) ? V_FLOOR : (v > V_CEIL) ? V_CEIL : v;
  endfunction

  logic vco_on;
  logic div_on;
  assign vco_on = en_vco && !vco_stop;
  assign div_on = vco_on && en_div && !rst_div && !div_stop;

  // The sampling pump's pulses reach the filter only with hold low, as in sspd_pump.
  assign fire = en_pump && en_sspd && en_ref && !hold;

  //---- filter, FLL and sampling loop -------------------------------------------
  always #(DT) begin
    real target, v_lock, v_preset;
    target = 32.0 * f_ref;
    v_lock = clamp(lock_point(band, target));
    case ({preset1, preset0})
      2'b01:   v_preset = 0.25;
      2'b10:   v_preset = 0.6;
      2'b11:   v_preset = 0.95;
      default: v_preset = -1.0;
    endcase

    if (!en_lpf)
      vtune = vtune;
    else if (hold)
      vtune = vtune - DROOP * DT;
    else if (v_preset >= 0.0)
      vtune = vtune + (v_preset - vtune) * DT / PRESET_TAU;
    else if (en_fll && vco_on && !ref_on)
      vtune = clamp(vtune - FLL_SLEW * DT);
    else if (en_fll && en_ref && vco_on && en_div && !rst_div && !div_stop) begin
      if (vtune < v_lock - FLL_SLEW * DT)
        vtune = vtune + FLL_SLEW * DT;
      else if (vtune > v_lock + FLL_SLEW * DT)
        vtune = vtune - FLL_SLEW * DT;
      else
        vtune = v_lock;
    end else if (fire && vco_on && ref_on) begin
      if ((freq(band, vtune) - target) < PULL_IN && (target - freq(band, vtune)) < PULL_IN) begin
        if ((vtune - v_lock) < 1e-6 && (v_lock - vtune) < 1e-6)
          vtune = v_lock;
        else
          vtune = vtune + (v_lock - vtune) * DT / SSPD_TAU;
      end
    end

    f_vco = vco_on ? freq(band, vtune) : 0.0;
  end

  assign win_lo = en_lpf && !hold && vtune < trip_low;
  assign win_hi = en_lpf && !hold && vtune > trip_high;

  //---- reference and clk_ctrl ----------------------------------------------------
  initial begin
    real next;
    clk_ctrl = 1'b0;
    next = 0.0;
    forever begin
      if (!ref_on) begin
        wait (ref_on);
        next = $realtime;
      end
      next = next + 2.0e9 / f_ref;
      #(next - $realtime);
      if (ref_on)
        clk_ctrl = ~clk_ctrl;
    end
  end

  //---- /64 tap -------------------------------------------------------------------
  // After a divider reset the first edge comes wake_phase VCO cycles after
  // release, so its phase against the reference is set by the bench.
  initial begin
    real next;
    d64 = 1'b0;
    next = 0.0;
    forever begin
      if (div_on !== 1'b1) begin
        if (rst_div !== 1'b0 || en_div !== 1'b1) begin
          d64 = 1'b0;
          wait (div_on === 1'b1);
          next = $realtime + 1.0e9 * (wake_phase + 1) / freq(band, vtune);
        end else begin
          wait (div_on === 1'b1);
          next = $realtime + 1.0e9 * 32.0 / freq(band, vtune);
        end
      end
      if (next > $realtime)
        #(next - $realtime);
      if (div_on === 1'b1) begin
        d64 = ~d64;
        next = next + 1.0e9 * 32.0 / freq(band, vtune);
      end
    end
  end

endmodule
