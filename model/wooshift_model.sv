// Real-number model of the wooshift level shifter, with its figures taken from block runs.

`timescale 1ns / 1ps

module wooshift_model #(
    parameter real LOAD_PF = 1.0  // output load
) (
    input  logic in,
    input  logic pd,
    input  logic rch,
    input  real  vddl,             // V
    input  real  vddh,             // V
    output real  out,              // V
    output real  energy_pj         // VDDH energy since time 0
);

  // BLOCK-RUN FIGURES
  // reference point of the block runs
  real vddl_ref, vddh_ref, load_ref_pf;
  // front end
  real fe_rise_ns, fe_fall_ns, fe_vt_v, min_pulse_ns, pds_ns, r_ns, hold_ns;
  // cells A and B
  real core_rise_ns, core_fall_ns, core_vt_v, core_vddh_exp, core_cycle_pj;
  real oa_high_v, droop_v_per_us, idle_vddh_ua, rch_pj;
  // buffer
  real buf_rise_ns, buf_fall_ns, buf_rise_ns_per_pf, buf_fall_ns_per_pf, buf_vddh_exp;
  real buf_clamp_ns, buf_cycle_pj, buf_trip_v;
  // clamp
  real clamp_set_ns, clamp_release_ns, clamp_n_release_ns, sense_v;

  localparam int Figures = 31;

  function automatic string figure_name(int index);
    case (index)
       1: return "vddl_ref";
       2: return "vddh_ref";
       3: return "load_ref_pf";
       4: return "fe_rise_ns";
       5: return "fe_fall_ns";
       6: return "fe_vt_v";
       7: return "min_pulse_ns";
       8: return "pds_ns";
       9: return "r_ns";
      10: return "hold_ns";
      11: return "core_rise_ns";
      12: return "core_fall_ns";
      13: return "core_vt_v";
      14: return "core_vddh_exp";
      15: return "core_cycle_pj";
      16: return "oa_high_v";
      17: return "droop_v_per_us";
      18: return "idle_vddh_ua";
      19: return "rch_pj";
      20: return "buf_rise_ns";
      21: return "buf_fall_ns";
      22: return "buf_rise_ns_per_pf";
      23: return "buf_fall_ns_per_pf";
      24: return "buf_vddh_exp";
      25: return "buf_clamp_ns";
      26: return "buf_cycle_pj";
      27: return "buf_trip_v";
      28: return "clamp_set_ns";
      29: return "clamp_release_ns";
      30: return "clamp_n_release_ns";
      31: return "sense_v";
      default: return "";
    endcase
  endfunction

  task automatic set_figure(int index, real value);
    case (index)
       1: vddl_ref = value;
       2: vddh_ref = value;
       3: load_ref_pf = value;
       4: fe_rise_ns = value;
       5: fe_fall_ns = value;
       6: fe_vt_v = value;
       7: min_pulse_ns = value;
       8: pds_ns = value;
       9: r_ns = value;
      10: hold_ns = value;
      11: core_rise_ns = value;
      12: core_fall_ns = value;
      13: core_vt_v = value;
      14: core_vddh_exp = value;
      15: core_cycle_pj = value;
      16: oa_high_v = value;
      17: droop_v_per_us = value;
      18: idle_vddh_ua = value;
      19: rch_pj = value;
      20: buf_rise_ns = value;
      21: buf_fall_ns = value;
      22: buf_rise_ns_per_pf = value;
      23: buf_fall_ns_per_pf = value;
      24: buf_vddh_exp = value;
      25: buf_clamp_ns = value;
      26: buf_cycle_pj = value;
      27: buf_trip_v = value;
      28: clamp_set_ns = value;
      29: clamp_release_ns = value;
      30: clamp_n_release_ns = value;
      31: sense_v = value;
    endcase
  endtask

  // FIGURE FILE
  // Lines "name = value"; a missing file, an unknown or repeated name or a missing figure stops the run.
  initial begin : read_figures
    string path, line, name;
    real value;
    int file, index, fields;
    bit [Figures:1] seen;
    if (!$value$plusargs("wooshift_params=%s", path))
      $fatal(1, "wooshift_model: no +wooshift_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "wooshift_model: cannot open %s", path);
    seen = '0;
    while ($fgets(line, file) > 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%s = %f", name, value);
      if (fields != 2) $fatal(1, "wooshift_model: unreadable line in %s: %s", path, line);
      index = 0;
      for (int i = 1; i <= Figures; i++) if (figure_name(i) == name) index = i;
      if (index == 0 || seen[index]) $fatal(1, "wooshift_model: unknown or repeated figure %s", name);
      set_figure(index, value);
      seen[index] = 1'b1;
    end
    $fclose(file);
    if (!(&seen)) $fatal(1, "wooshift_model: %s lacks figures (%b)", path, seen);
  end

  // DELAY EQUATIONS
  // Each stage's delay scales with its own supply: 1/(V - Vt) on VDDL for the thin-oxide
  // front end and the pull-downs of cell A, a power law in VDDH for swing and buffer drive.
  function automatic real on_vddl(real t_ref, real vt);
    return t_ref * (vddl_ref - vt) / (vddl - vt);
  endfunction

  function automatic real on_vddh(real t_ref, real exponent);
    return t_ref * (vddh / vddh_ref) ** exponent;
  endfunction

  function automatic real front_end_ns(bit rising);
    return rising ? on_vddl(fe_rise_ns, fe_vt_v) : on_vddl(fe_fall_ns, fe_vt_v);
  endfunction

  function automatic real core_ns(bit rising);
    return on_vddh(on_vddl(rising ? core_rise_ns : core_fall_ns, core_vt_v), core_vddh_exp);
  endfunction

  function automatic real buffer_ns(bit rising);
    real at_load;
    if (rising) at_load = buf_rise_ns + buf_rise_ns_per_pf * (LOAD_PF - load_ref_pf);
    else at_load = buf_fall_ns + buf_fall_ns_per_pf * (LOAD_PF - load_ref_pf);
    return on_vddh(at_load, buf_vddh_exp);
  endfunction

  function automatic real at_least_zero(real value);
    return value > 0.0 ? value : 0.0;
  endfunction

  // STATE
  logic clamped = 1'b1;       // clamp latch, set at power-up
  logic gate_open = 1'b0;     // front end's hold released
  logic buffer_on = 1'b0;     // clamp_n high
  logic gated;                // in and not pd and not hold
  logic q = 1'b0;             // C-element
  logic oa = 1'b0;            // cell A
  logic drooped = 1'b0;
  logic driven;
  realtime q_time = -1.0e6;
  int refresh_count = 0;

  assign gated = in & ~pd & gate_open;

  // CLAMP
  // Set by pd through the pds driver and the set device, or at once by the VDDL sense.
  always @(posedge pd) begin
    gate_open <= #(pds_ns + clamp_set_ns) 1'b0;
    clamped <= #(pds_ns + clamp_set_ns) 1'b1;
    buffer_on <= #(pds_ns + clamp_set_ns) 1'b0;
  end

  always @(vddl) begin
    if (vddl < sense_v) begin
      gate_open = 1'b0;
      clamped = 1'b1;
      buffer_on = 1'b0;
    end
  end

  // A wake pulse releases the hold first and clamp_n later. The gate opens so that the
  // next rising edge of a reaches cell A hold_ns after clamp falls.
  always @(posedge rch) begin
    if (!pd && vddl >= sense_v && clamped) begin
      clamped <= #(r_ns + clamp_release_ns) 1'b0;
      gate_open <= #(r_ns + clamp_release_ns + at_least_zero(hold_ns - front_end_ns(1'b1))) 1'b1;
      buffer_on <= #(r_ns + clamp_n_release_ns) 1'b1;
    end
  end

  // HANDSHAKE
  // q takes a new input only once cell B has followed the last one, so shorter pulses are stretched.
  always begin : handshake
    @(gated);
    while (gated !== q) begin
      // a wait below the 1 ps resolution would round to zero and spin
      if ($realtime + 0.001 < q_time + min_pulse_ns) #(q_time + min_pulse_ns - $realtime);
      else begin
        q = gated;
        q_time = $realtime;
      end
    end
  end

  // CELL A
  always @(q) oa <= #(front_end_ns(q) + core_ns(q)) q;

  always @(posedge clamped) oa <= 1'b0;

  // FLOATING NODE
  // Cell A's high node is left floating after each flip and restored by each recharge
  // pulse. Once it has drooped to the buffer's threshold the output falls.
  function automatic real droop_ns();
    real high = oa_high_v * vddh / vddh_ref;
    if (droop_v_per_us <= 0.0) return 1.0e12;
    return (high - buf_trip_v * vddh / vddh_ref) / droop_v_per_us * 1.0e3;
  endfunction

  task automatic refresh();
    refresh_count++;
    drooped = 1'b0;
  endtask

  always @(posedge oa) refresh();

  always @(posedge rch) if (!clamped && !pd) refresh();

  task automatic droop_check(int count);
    #(droop_ns());
    if (count == refresh_count && oa) drooped = 1'b1;
  endtask

  always @(refresh_count) begin
    fork
      droop_check(refresh_count);
    join_none
  end

  // BUFFER
  assign driven = oa & ~drooped & buffer_on;

  always @(driven) begin
    if (driven) out <= #(buffer_ns(1'b1)) vddh;
    else if (!buffer_on) out <= #(buf_clamp_ns) 0.0;
    else out <= #(buffer_ns(1'b0)) 0.0;
  end

  initial out = 0.0;

  // ENERGY
  // Each output edge draws half of a cycle's switching energy, which scales with VDDH
  // squared, and the load's share. Leakage is summed every 10 ns.
  function automatic real cycle_pj();
    return (core_cycle_pj + buf_cycle_pj) * (vddh / vddh_ref) ** 2 + LOAD_PF * vddh * vddh;
  endfunction

  initial energy_pj = 0.0;

  always @(oa) if ($realtime > 0) energy_pj = energy_pj + 0.5 * cycle_pj();

  always @(posedge rch) if (!clamped) energy_pj = energy_pj + rch_pj * (vddh / vddh_ref) ** 2;

  always #10 energy_pj = energy_pj + idle_vddh_ua * vddh * 10.0e-3;

endmodule
