// Real-number model of Haclin: six Lerner biquads summed into a damped sample-and-hold.
// Every transfer is the charge balance on a virtual ground, with the OTA's finite gain as the
// charge left there, incomplete settling as the part of the transfer missed at the phase end,
// and kT/C and OTA noise as seeded random charges. All values come from a parameter file that
// the block simulations write, so nothing of the circuit is fixed here.
`timescale 1ns / 1fs

package haclin_parameters;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real TWO_PI = 6.283185307179586;

  string path = "";

  // value of one "name value" line; a missing name or a line that does not parse is fatal
  function automatic real value(input string name);
    integer file, fields, line;
    string text, key;
    real number;

    if (path == "" && !$value$plusargs("params=%s", path)) $fatal(1, "model: no parameter file given (+params=FILE)");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open the parameter file %s", path);
    line = 0;
    while ($fgets(text, file)) begin
      line = line + 1;
      if (text.len() > 0 && text.substr(0, 0) != "#" && text != "\n") begin
        fields = $sscanf(text, "%s %f", key, number);
        if (fields != 2) $fatal(1, "model: %s line %0d does not read as a name and a number", path, line);
        if (key == name) begin
          $fclose(file);
          return number;
        end
      end
    end
    $fclose(file);
    $fatal(1, "model: %s has no parameter %s", path, name);
    return 0.0;
  endfunction

  function automatic real positive(input string name);
    real number;
    number = value(name);
    if (!(number > 0.0)) $fatal(1, "model: parameter %s is %g, not positive", name, number);
    return number;
  endfunction

  function automatic real fraction(input string name);
    real number;
    number = value(name);
    if (!(number >= 0.0 && number < 1.0)) $fatal(1, "model: parameter %s is %g, not a fraction", name, number);
    return number;
  endfunction

  function automatic string section_name(input integer k);
    case (k)
      0: return "6k67";
      1: return "7k50";
      2: return "9k17";
      3: return "10k83";
      4: return "12k50";
      5: return "13k33";
      default: $fatal(1, "model: no section %0d", k);
    endcase
    return "";
  endfunction

  // Box-Muller on the simulator's seeded generator
  task automatic gaussian(inout integer seed, input real sigma, output real sample);
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    sample = sigma * $sqrt(-2.0 * $ln(u1)) * $cos(TWO_PI * u2);
  endtask
endpackage


// One bandpass section: OTA1 integrates vin, c_freq and c_damp, OTA2 integrates v1 through
// c_couple. Both take their charge in phi1. seen is v1 as the section's summing capacitor
// samples it: at the end of phi1 for a positive section, in phi2 from the holding OTA1 for a
// negative one.
module haclin_biquad #(parameter string NAME = "7k50") (
  input logic clk,
  input logic noise,
  input integer seed_base,
  input real vin,
  output real v1,
  output real v2,
  output real seen
);
  import haclin_parameters::*;

  real c_int1, c_int2, c_in, c_couple, c_freq, c_damp;
  real beta, left1, left2, sign;
  real sigma_ota1, sigma_ota2, sigma_hold1, kt;
  real x, e_hold1, e_hold1_next;
  integer seed;

  initial begin
    c_int1 = positive({"c_int1_", NAME});
    c_int2 = positive({"c_int2_", NAME});
    c_in = positive({"c_in_", NAME});
    c_couple = positive({"c_couple_", NAME});
    c_freq = positive({"c_freq_", NAME});
    c_damp = positive({"c_damp_", NAME});
    beta = 1.0 / positive("ota_gain");
    left1 = fraction("residue_ota1");
    left2 = fraction("residue_ota2");
    sign = value({"tap_sign_", NAME});
    kt = BOLTZMANN * positive("temperature");
    sigma_ota1 = $sqrt(value({"noise_ota1_", NAME}));
    sigma_ota2 = $sqrt(value({"noise_ota2_", NAME}));
    sigma_hold1 = $sqrt(value({"noise_hold1_", NAME}));
    v1 = value({"init_v1_", NAME});
    v2 = value({"init_v2_", NAME});
    seen = v1;
    x = 0.0;
    e_hold1 = 0.0;
    #0 seed = seed_base;
  end

  // end of phi2: c_in takes vin
  always @(posedge clk) x = vin;

  // end of phi1: both integrators take their charge
  always @(negedge clk) begin : transfer
    real e1, e2, q1, q2, v1_new, v2_new;

    e1 = 0.0;
    e2 = 0.0;
    q1 = 0.0;
    q2 = 0.0;
    e_hold1_next = 0.0;
    if (noise) begin
      gaussian(seed, sigma_ota1, e1);
      gaussian(seed, sigma_ota2, e2);
      gaussian(seed, sigma_hold1, e_hold1_next);
      // Each switched capacitor is reset in both phases, so it leaves 2 kT/C a transfer.
      // c_in and c_freq reach vg1 together and are drawn as one charge.
      gaussian(seed, $sqrt(2.0 * kt * (c_in + c_freq)), q1);
      gaussian(seed, $sqrt(2.0 * kt * c_couple), q2);
    end

    // vg2: c_couple dumps the v1 it took from the holding OTA1
    v2_new = (c_int2 * (1.0 + beta) * v2 + c_couple * (v1 + e2 + e_hold1) + q2)
           / (c_int2 * (1.0 + beta) + c_couple * beta);
    v2_new = v2_new - left2 * (v2_new - v2);

    // vg1: c_in, c_freq and the unswitched c_damp; c_freq samples v2 with OTA2's error
    v1_new = ((c_int1 * (1.0 + beta) + c_damp * beta) * v1 + c_damp * v2 + c_in * x
              - (c_damp + c_freq) * v2_new + (c_in + c_freq) * e1 - c_freq * e2 + q1)
           / (c_int1 * (1.0 + beta) + (c_damp + c_in + c_freq) * beta);
    v1_new = v1_new - left1 * (v1_new - v1);

    v1 = v1_new;
    v2 = v2_new;
    seen = sign > 0.0 ? v1 + (1.0 + c_damp / c_int1) * e1 : v1 + e_hold1_next;
    e_hold1 = e_hold1_next;
  end
endmodule


// Damped-integrator sample-and-hold. Each section reaches vg in the phase and the period that a
// clocked transistor run measured, with its measured sign and capacitor. Cd holds vout in phi1
// and de-integrates it in phi2, so vout is valid at the end of phi2.
module haclin_sum_sh #(parameter integer SECTIONS = 6, parameter integer DEPTH = 8) (
  input logic clk,
  input logic noise,
  input integer seed_base,
  input real seen [0:SECTIONS-1],
  output real vout
);
  import haclin_parameters::*;

  real cs [0:SECTIONS-1];
  real sign [0:SECTIONS-1];
  integer phase [0:SECTIONS-1];
  integer delay [0:SECTIONS-1];
  real history [0:SECTIONS-1][0:DEPTH-1];
  real cf, cd, beta, left, kt, sigma_sum, sigma_hold, held, e_hold;
  string name;
  integer seed, k, j;

  initial begin
    for (k = 0; k < SECTIONS; k = k + 1) begin
      name = section_name(k);
      cs[k] = positive({"cs_", name});
      sign[k] = value({"tap_sign_", name});
      phase[k] = $rtoi(value({"tap_phase_", name}));
      delay[k] = $rtoi(value({"tap_delay_", name}));
      if (sign[k] != 1.0 && sign[k] != -1.0) $fatal(1, "model: tap_sign_%s is %g", name, sign[k]);
      if (phase[k] != 1 && phase[k] != 2) $fatal(1, "model: tap_phase_%s is %0d, not 1 or 2", name, phase[k]);
      if (delay[k] < 0 || delay[k] >= DEPTH || (phase[k] == 1 && delay[k] == 0 && sign[k] < 0.0))
        $fatal(1, "model: tap_delay_%s is %0d, which the model cannot take", name, delay[k]);
      for (j = 0; j < DEPTH; j = j + 1) history[k][j] = 0.0;
    end
    cf = positive("cf");
    cd = positive("cd");
    beta = 1.0 / positive("ota_gain");
    left = fraction("residue_sum");
    kt = BOLTZMANN * positive("temperature");
    sigma_sum = $sqrt(value("noise_sum"));
    sigma_hold = $sqrt(value("noise_hold_sum"));
    held = value("init_vout");
    vout = held;
    e_hold = 0.0;
    #0 seed = seed_base;
  end

  // charge of the sections that reach vg in this phase, and their capacitance
  task automatic taps(input integer now, output real charge, output real taken);
    charge = 0.0;
    taken = 0.0;
    for (k = 0; k < SECTIONS; k = k + 1) if (phase[k] == now) begin
      charge = charge + sign[k] * cs[k] * history[k][delay[k]];
      taken = taken + cs[k];
    end
  endtask

  // end of phi1: the section outputs of this period, then any tap on phi1; Cd takes vout
  always @(negedge clk) begin : hold_phase
    real charge, taken, start, q;
    for (k = 0; k < SECTIONS; k = k + 1) begin
      for (j = DEPTH - 1; j > 0; j = j - 1) history[k][j] = history[k][j - 1];
      history[k][0] = seen[k];
    end
    taps(1, charge, taken);
    if (taken > 0.0) begin
      q = 0.0;
      if (noise) gaussian(seed, $sqrt(2.0 * kt * taken), q);
      charge = charge + q;
      start = held;
      held = (cf * (1.0 + beta) * held + charge) / (cf * (1.0 + beta) + taken * beta);
      held = held - left * (held - start);
      vout = held;
    end
    e_hold = 0.0;
    if (noise) gaussian(seed, sigma_hold, e_hold);
  end

  // end of phi2: the taps on phi2 and Cd's de-integration; the held vout carries the OTA's error
  always @(posedge clk) begin : sum_phase
    real charge, taken, start, e_sum, q;
    taps(2, charge, taken);
    e_sum = 0.0;
    q = 0.0;
    if (noise) begin
      gaussian(seed, sigma_sum, e_sum);
      // kT/C of the taps and of Cd, drawn as one charge
      gaussian(seed, $sqrt(2.0 * kt * (taken + cd)), q);
    end
    start = held;
    held = ((cf * (1.0 + beta) - cd) * held + charge - cd * e_hold + q + (taken + cd) * e_sum)
         / (cf * (1.0 + beta) + beta * (taken + cd));
    held = held - left * (held - start);
    vout = held + e_sum;
  end
endmodule


// The filter: vin and vout around vcm, clk high in phi1
module haclin (
  input logic clk,
  input logic noise,
  input integer seed,
  input real vin,
  input real vcm,
  output real vout,
  output real v1 [0:5],
  output real v2 [0:5]
);
  real seen [0:5];
  real vin_ac, vout_ac;
  logic sum_clk;

  // sum_sh acts just after the sections at each phase end, so it takes their new outputs
  assign #0.001 sum_clk = clk;
  assign vin_ac = vin - vcm;
  assign vout = vcm + vout_ac;

  haclin_biquad #(.NAME("6k67")) biquad_6k67 (.clk(clk), .noise(noise), .seed_base(seed * 16 + 0),
    .vin(vin_ac), .v1(v1[0]), .v2(v2[0]), .seen(seen[0]));
  haclin_biquad #(.NAME("7k50")) biquad_7k50 (.clk(clk), .noise(noise), .seed_base(seed * 16 + 1),
    .vin(vin_ac), .v1(v1[1]), .v2(v2[1]), .seen(seen[1]));
  haclin_biquad #(.NAME("9k17")) biquad_9k17 (.clk(clk), .noise(noise), .seed_base(seed * 16 + 2),
    .vin(vin_ac), .v1(v1[2]), .v2(v2[2]), .seen(seen[2]));
  haclin_biquad #(.NAME("10k83")) biquad_10k83 (.clk(clk), .noise(noise), .seed_base(seed * 16 + 3),
    .vin(vin_ac), .v1(v1[3]), .v2(v2[3]), .seen(seen[3]));
  haclin_biquad #(.NAME("12k50")) biquad_12k50 (.clk(clk), .noise(noise), .seed_base(seed * 16 + 4),
    .vin(vin_ac), .v1(v1[4]), .v2(v2[4]), .seen(seen[4]));
  haclin_biquad #(.NAME("13k33")) biquad_13k33 (.clk(clk), .noise(noise), .seed_base(seed * 16 + 5),
    .vin(vin_ac), .v1(v1[5]), .v2(v2[5]), .seen(seen[5]));

  haclin_sum_sh summer (.clk(sum_clk), .noise(noise), .seed_base(seed * 16 + 6), .seen(seen), .vout(vout_ac));
endmodule
