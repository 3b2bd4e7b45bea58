// Testbench of the real-number model: drives vin and the clock and writes one line a period
`timescale 1ns / 1fs

module haclin_tb;
  import haclin_parameters::*;

  // clock period in ns, 545 kHz unless +fclk=HZ is given
  real period = 1.0e9 / 545.0e3;
  real fclk;
  // the transistor benches' clock rises through half its 5 ns edge here
  real first_sample;

  logic clk = 1'b0;
  logic noise = 1'b0;
  integer seed = 1;
  real vin, vout, vcm;
  real v1 [0:5];
  real v2 [0:5];

  string stimulus, out_path;
  real amplitude, frequency, phase_deg, sample;
  integer periods, index, file, k, flag;

  haclin dut (.clk(clk), .noise(noise), .seed(seed), .vin(vin), .vcm(vcm), .vout(vout), .v1(v1), .v2(v2));

  // the continuous input at the sample instant of period n
  function automatic real input_at(input integer n);
    real t, w;
    t = (first_sample + n * period) * 1.0e-9;
    w = TWO_PI * frequency * t + phase_deg * TWO_PI / 360.0;
    if (stimulus == "impulse") return n == 0 ? amplitude : 0.0;
    if (stimulus == "step") return n >= 0 ? amplitude : 0.0;
    if (stimulus == "sine") return amplitude * $sin(w);
    if (stimulus == "square") return $sin(w) >= 0.0 ? amplitude : -amplitude;
    if (stimulus == "dc") return amplitude;
    $fatal(1, "model: unknown stimulus %s", stimulus);
    return 0.0;
  endfunction

  initial begin
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model: no output file given (+out=FILE)");
    if (!$value$plusargs("stimulus=%s", stimulus)) stimulus = "impulse";
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.01;
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 10.0e3;
    if (!$value$plusargs("phase=%f", phase_deg)) phase_deg = 0.0;
    if (!$value$plusargs("periods=%d", periods)) periods = 4096;
    if (!$value$plusargs("vcm=%f", vcm)) vcm = 0.9;
    if ($value$plusargs("noise=%d", flag)) noise = flag != 0;
    if ($value$plusargs("seed=%d", flag)) seed = flag;
    if ($value$plusargs("fclk=%f", fclk)) period = 1.0e9 / fclk;
    first_sample = period / 2.0 + 2.5;

    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "model: cannot write %s", out_path);
    $fwrite(file, "# index vin vout");
    for (k = 0; k < 6; k = k + 1) $fwrite(file, " v1_%0d v2_%0d", k, k);
    $fwrite(file, "\n");

    // vin is set half a period ahead to its value at the next sample instant, which is what
    // the sampling switch takes from a continuous input
    vin = vcm + input_at(0);
    #(first_sample);
    for (index = 0; index <= periods; index = index + 1) begin
      clk = 1'b1;
      // vout of the period before, just after sum_sh's phi2 transfer
      #0.01;
      if (index > 0) begin
        $fwrite(file, "%0d %.12e %.12e", index - 1, sample, vout - vcm);
        for (k = 0; k < 6; k = k + 1) $fwrite(file, " %.12e %.12e", v1[k], v2[k]);
        $fwrite(file, "\n");
      end
      sample = vin - vcm;
      #(period / 2.0 - 0.01) clk = 1'b0;
      vin = vcm + input_at(index + 1);
      #(period / 2.0);
    end
    $fclose(file);
    $finish;
  end
endmodule
