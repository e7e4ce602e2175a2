// Viodeg stage model testbenches

// Converts the input samples of +in=FILE, one per line, and writes "v_in D res" rows to
// +out=FILE. The model's parameters are set at compile time with iverilog -P.
module viodeg_stage_tb #(
  parameter real    sigma_n = 0.0,
  parameter real    e_hi = 0.0,
  parameter real    e_lo = 0.0,
  parameter real    V_DAC = 0.25,
  parameter real    G = 1.9,
  parameter real    a2 = 0.0,
  parameter real    a3 = 0.0,
  parameter real    v_os = 0.0,
  parameter integer seed = 1
);

  logic clk = 1'b0;
  real v_in = 0.0;
  logic signed [1:0] D;
  real res;

  viodeg_stage #(
    .sigma_n(sigma_n), .e_hi(e_hi), .e_lo(e_lo), .V_DAC(V_DAC),
    .G(G), .a2(a2), .a3(a3), .v_os(v_os), .seed(seed)
  ) dut (.clk(clk), .v_in(v_in), .D(D), .res(res));

  string in_path, out_path, line;
  integer in_file, out_file, fields, count;
  real value;

  initial begin
    // open both files
    if (!$value$plusargs("in=%s", in_path) || !$value$plusargs("out=%s", out_path))
      $fatal(1, "viodeg_stage_tb: give +in=FILE and +out=FILE");
    in_file = $fopen(in_path, "r");
    if (in_file == 0)
      $fatal(1, "viodeg_stage_tb: cannot read %0s", in_path);
    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "viodeg_stage_tb: cannot write %0s", out_path);
    $fdisplay(out_file, "v_in D res");

    // convert one sample per line
    count = 0;
    while ($fgets(line, in_file) > 0) begin
      fields = $sscanf(line, "%f", value);
      if (fields != 1)
        $fatal(1, "viodeg_stage_tb: line %0d of %0s is not a number", count + 1, in_path);
      v_in = value;
      #10 clk = 1'b1;
      #10 clk = 1'b0;
      $fdisplay(out_file, "%.17g %0d %.17g", v_in, D, res);
      count = count + 1;
    end
    if (count == 0)
      $fatal(1, "viodeg_stage_tb: %0s holds no samples", in_path);

    $fclose(in_file);
    $fclose(out_file);
    $display("viodeg_stage_tb: %0d conversions written to %0s", count, out_path);
    $finish;
  end

endmodule


// Self-checking run on fixed parameters, for make model
module viodeg_stage_check;

  localparam integer NOISE_COUNT = 20000;

  logic clk = 1'b0;
  real v_in = 0.0;
  logic signed [1:0] D, D_noisy, D_twin, D_other;
  real res, res_noisy, res_twin, res_other;
  integer failures = 0;

  // noiseless stage with offsets in every parameter
  viodeg_stage #(
    .sigma_n(0.0), .e_hi(0.003), .e_lo(-0.002), .V_DAC(0.26),
    .G(1.9), .a2(0.01), .a3(-0.05), .v_os(0.001), .seed(1)
  ) exact (.clk(clk), .v_in(v_in), .D(D), .res(res));

  // noisy stages: two with one seed, one with another
  viodeg_stage #(.sigma_n(1e-3), .G(2.0), .seed(5))
    noisy (.clk(clk), .v_in(v_in), .D(D_noisy), .res(res_noisy));
  viodeg_stage #(.sigma_n(1e-3), .G(2.0), .seed(5))
    twin (.clk(clk), .v_in(v_in), .D(D_twin), .res(res_twin));
  viodeg_stage #(.sigma_n(1e-3), .G(2.0), .seed(6))
    other (.clk(clk), .v_in(v_in), .D(D_other), .res(res_other));

  task automatic convert(input real value);
    v_in = value;
    #10 clk = 1'b1;
    #10 clk = 1'b0;
  endtask

  task automatic expect_exact(input real value, input integer d_expected, input real res_expected);
    convert(value);
    if (D !== d_expected || res > res_expected + 1e-12 || res < res_expected - 1e-12) begin
      $display("FAIL v_in %.6f: D %0d res %.12f, expected D %0d res %.12f",
               value, D, res, d_expected, res_expected);
      failures = failures + 1;
    end else
      $display("ok   v_in %+.4f: D %+0d res %+.9f", value, D, res);
  endtask

  integer k, differ;
  real sum, square, mean, sigma;

  initial begin
    // check decisions and residues against values worked out from the equations
    $display("viodeg_stage_check: noiseless conversions");
    expect_exact(0.0, 0, 0.001);
    expect_exact(0.1, 0, 0.191095);
    expect_exact(0.127, 0, 0.242411854615);
    expect_exact(0.129, 1, -0.247360372355);
    expect_exact(0.4, 1, 0.26711172);
    expect_exact(-0.126, 0, -0.23790832028);
    expect_exact(-0.128, -1, 0.25191255904);
    expect_exact(-0.4, -1, -0.26436692);

    // check the noise spread, its mean and the seed
    $display("viodeg_stage_check: %0d noisy conversions at zero input", NOISE_COUNT);
    sum = 0.0;
    square = 0.0;
    differ = 0;
    for (k = 0; k < NOISE_COUNT; k = k + 1) begin
      convert(0.0);
      sum = sum + res_noisy;
      square = square + res_noisy * res_noisy;
      if (res_twin != res_noisy)
        failures = failures + 1;
      if (res_other != res_noisy)
        differ = differ + 1;
    end
    mean = sum / NOISE_COUNT;
    sigma = $sqrt(square / NOISE_COUNT - mean * mean);
    $display("noise: mean %.3g V, sigma %.4g V (expected 0 and 2e-3), %0d of %0d differ under another seed",
             mean, sigma, differ, NOISE_COUNT);
    if (sigma < 0.97 * 2e-3 || sigma > 1.03 * 2e-3) begin
      $display("FAIL noise sigma %.4g V is not 2e-3 V within 3%%", sigma);
      failures = failures + 1;
    end
    if (mean > 5e-5 || mean < -5e-5) begin
      $display("FAIL noise mean %.3g V is not within 5e-5 V of zero", mean);
      failures = failures + 1;
    end
    if (differ < NOISE_COUNT - 10) begin
      $display("FAIL another seed repeats %0d conversions", NOISE_COUNT - differ);
      failures = failures + 1;
    end

    if (failures != 0)
      $fatal(1, "viodeg_stage_check: %0d failures", failures);
    $display("viodeg_stage_check: PASS");
    $finish;
  end

endmodule
