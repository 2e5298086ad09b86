`timescale 1ps / 1ps

// Self-check of lbm_mixer_model, then its figures at the parameters of lbm_mixer_params.svh
module lbm_mixer_model_tb;

  `include "lbm_mixer_params.svh"

  localparam real PI = 3.14159265358979323846;
  localparam real IF_FREQUENCY = 20.0e6;

  // four IF periods at 0.25 ns
  localparam integer STEP_PS = 250;
  localparam integer SAMPLES = 800;

  // 10 us at 50 ps, coherent with the IF and the LO
  localparam integer WAVE_STEP_PS = 50;
  localparam integer WAVE_SAMPLES = 200000;

  localparam real SMALL_V = 1.0e-4;
  localparam real CHECK_LO_V = 0.5;
  localparam real COMPRESS_SAT_V = 0.2;
  localparam real COMPRESS_P = 1.5;

  localparam integer TONE = 0;
  localparam integer GAIN = 1;
  localparam integer COMPRESS = 2;
  localparam integer LO_PHASE = 3;
  localparam integer LO_AMPLITUDE = 4;
  localparam integer BENCH = 5;
  localparam integer MODELS = 6;

  real rf_i;
  real rf_q;
  real lo_amp;
  real if_out[MODELS];
  real feedthrough[MODELS];

  real phasor_re[MODELS];
  real phasor_im[MODELS];
  real feedthrough_level[MODELS];
  integer failures = 0;

  // known tone
  // k_rf = abs(1 + e^(j 60 deg)) / 2 = cos(30 deg) and G_sw = 2.5 * tanh(0.5 / (0.5 / ln 2))
  // = 2.5 * tanh(ln 2) = 2.5 * 0.6 = 1.5, so the IF peak is 2 * 0.8660254 * 1.5 * 0.8 * A
  // = 2.0784610 * A in phase with Re{x}.
  lbm_mixer_model #(
      .G_RF(2.0), .RF_AMP_ERROR(0.0), .RF_PHASE_ERROR_DEG(60.0),
      .G_SW_MAX(2.5), .LO_SAT_V(0.7213475204444817), .G_BUF(0.8),
      .RAPP_SAT_V(1.0e3), .RAPP_P(2.0),
      .LO_AMP_ERROR(0.0), .LO_PHASE_ERROR_DEG(0.0), .FT_GAIN(0.1), .RF_PIN_RATIO(0.5)
  ) tone (
      .rf_i(rf_i), .rf_q(rf_q), .lo_amp(lo_amp),
      .if_out(if_out[TONE]), .lo_feedthrough(feedthrough[TONE])
  );

  // 6 dB chain
  // G_RF = 10^(6/20) / 1.5 against the same G_sw of 1.5, with k_rf = 1 and G_buf = 1
  lbm_mixer_model #(
      .G_RF(1.3301748766459196), .RF_AMP_ERROR(0.0), .RF_PHASE_ERROR_DEG(0.0),
      .G_SW_MAX(2.5), .LO_SAT_V(0.7213475204444817), .G_BUF(1.0),
      .RAPP_SAT_V(1.0e3), .RAPP_P(2.0),
      .LO_AMP_ERROR(0.0), .LO_PHASE_ERROR_DEG(0.0), .FT_GAIN(0.1), .RF_PIN_RATIO(0.5)
  ) gain (
      .rf_i(rf_i), .rf_q(rf_q), .lo_amp(lo_amp),
      .if_out(if_out[GAIN]), .lo_feedthrough(feedthrough[GAIN])
  );

  // the 6 dB chain with compression
  lbm_mixer_model #(
      .G_RF(1.3301748766459196), .RF_AMP_ERROR(0.0), .RF_PHASE_ERROR_DEG(0.0),
      .G_SW_MAX(2.5), .LO_SAT_V(0.7213475204444817), .G_BUF(1.0),
      .RAPP_SAT_V(COMPRESS_SAT_V), .RAPP_P(COMPRESS_P),
      .LO_AMP_ERROR(0.0), .LO_PHASE_ERROR_DEG(0.0), .FT_GAIN(0.1), .RF_PIN_RATIO(0.5)
  ) compress (
      .rf_i(rf_i), .rf_q(rf_q), .lo_amp(lo_amp),
      .if_out(if_out[COMPRESS]), .lo_feedthrough(feedthrough[COMPRESS])
  );

  // the 6 dB chain with LO phase error
  // abs(1 - e^(j 60 deg)) / abs(1 + e^(j 60 deg)) = tan(30 deg), so lo_cm = 0.25 * 0.5773503
  // = 0.1443376 V at V_lo = 0.5 V and the feedthrough is 0.1 of that, 14.43376 mV.
  lbm_mixer_model #(
      .G_RF(1.3301748766459196), .RF_AMP_ERROR(0.0), .RF_PHASE_ERROR_DEG(0.0),
      .G_SW_MAX(2.5), .LO_SAT_V(0.7213475204444817), .G_BUF(1.0),
      .RAPP_SAT_V(1.0e3), .RAPP_P(2.0),
      .LO_AMP_ERROR(0.0), .LO_PHASE_ERROR_DEG(60.0), .FT_GAIN(0.1), .RF_PIN_RATIO(0.5)
  ) lo_phase (
      .rf_i(rf_i), .rf_q(rf_q), .lo_amp(lo_amp),
      .if_out(if_out[LO_PHASE]), .lo_feedthrough(feedthrough[LO_PHASE])
  );

  // the 6 dB chain with LO amplitude error
  // abs(1 - 1.5) / abs(1 + 1.5) = 0.2, so lo_cm = 0.25 * 0.2 = 50 mV and the feedthrough 5 mV
  lbm_mixer_model #(
      .G_RF(1.3301748766459196), .RF_AMP_ERROR(0.0), .RF_PHASE_ERROR_DEG(0.0),
      .G_SW_MAX(2.5), .LO_SAT_V(0.7213475204444817), .G_BUF(1.0),
      .RAPP_SAT_V(1.0e3), .RAPP_P(2.0),
      .LO_AMP_ERROR(0.5), .LO_PHASE_ERROR_DEG(0.0), .FT_GAIN(0.1), .RF_PIN_RATIO(0.5)
  ) lo_amplitude (
      .rf_i(rf_i), .rf_q(rf_q), .lo_amp(lo_amp),
      .if_out(if_out[LO_AMPLITUDE]), .lo_feedthrough(feedthrough[LO_AMPLITUDE])
  );

  // extracted parameters
  lbm_mixer_model #(
      .G_RF(G_RF), .RF_AMP_ERROR(RF_AMP_ERROR), .RF_PHASE_ERROR_DEG(RF_PHASE_ERROR_DEG),
      .G_SW_MAX(G_SW_MAX), .LO_SAT_V(LO_SAT_V), .G_BUF(G_BUF),
      .RAPP_SAT_V(RAPP_SAT_V), .RAPP_P(RAPP_P),
      .LO_AMP_ERROR(LO_AMP_ERROR), .LO_PHASE_ERROR_DEG(LO_PHASE_ERROR_DEG),
      .FT_GAIN(FT_GAIN), .RF_PIN_RATIO(RF_PIN_RATIO)
  ) bench (
      .rf_i(rf_i), .rf_q(rf_q), .lo_amp(lo_amp),
      .if_out(if_out[BENCH]), .lo_feedthrough(feedthrough[BENCH])
  );

  // IF phasor of every model by a DFT at 20 MHz
  task automatic sweep(input real amplitude, input real lo_peak);
    real angle;
    for (int k = 0; k < MODELS; k++) begin
      phasor_re[k] = 0.0;
      phasor_im[k] = 0.0;
    end

    for (int n = 0; n < SAMPLES; n++) begin
      angle = 2.0 * PI * IF_FREQUENCY * n * STEP_PS * 1.0e-12;
      rf_i = amplitude * $cos(angle);
      rf_q = amplitude * $sin(angle);
      lo_amp = lo_peak;
      #(STEP_PS);
      for (int k = 0; k < MODELS; k++) begin
        phasor_re[k] += if_out[k] * $cos(angle);
        phasor_im[k] -= if_out[k] * $sin(angle);
      end
    end

    for (int k = 0; k < MODELS; k++) begin
      phasor_re[k] = 2.0 * phasor_re[k] / SAMPLES;
      phasor_im[k] = 2.0 * phasor_im[k] / SAMPLES;
      feedthrough_level[k] = feedthrough[k];
    end
  endtask

  function automatic real magnitude(input integer k);
    return $hypot(phasor_re[k], phasor_im[k]);
  endfunction

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  task automatic check(input string name, input real value, input real expected,
                       input real tolerance);
    if (value - expected <= tolerance && expected - value <= tolerance) begin
      $display("check %s: %.9g against %.9g within %.3g, ok", name, value, expected, tolerance);
    end else begin
      $display("check %s: %.9g against %.9g within %.3g, FAILED", name, value, expected,
               tolerance);
      failures++;
    end
  endtask

  real small_gain_db;
  real gain_db;
  real factors_db;
  real wave_angle;
  integer wave_file;
  string wave_path;

  initial begin
    // small signal
    sweep(SMALL_V, CHECK_LO_V);
    check("tone in phase", phasor_re[TONE] / SMALL_V, 2.0784609690826530, 1.0e-6);
    check("tone in quadrature", phasor_im[TONE] / SMALL_V, 0.0, 1.0e-6);
    check("gain_db", db(magnitude(GAIN) / SMALL_V), 6.0, 1.0e-3);
    check("gain sign", phasor_re[GAIN] / SMALL_V, 1.9952623149688795, 1.0e-6);
    check("balanced LO feedthrough", feedthrough_level[GAIN], 0.0, 1.0e-12);
    check("LO phase error gain_db", db(magnitude(LO_PHASE) / SMALL_V), 6.0, 1.0e-3);
    check("LO phase error feedthrough", feedthrough_level[LO_PHASE], 0.014433756729740644,
          1.0e-9);
    check("LO amplitude error gain_db", db(magnitude(LO_AMPLITUDE) / SMALL_V), 6.0, 1.0e-3);
    check("LO amplitude error feedthrough", feedthrough_level[LO_AMPLITUDE], 0.005, 1.0e-9);
    small_gain_db = db(magnitude(COMPRESS) / SMALL_V);
    check("small-signal gain_db under compression", small_gain_db, 6.0, 1.0e-3);

    // c(RAPP_SAT_V) = 2^(-1/(2p)), so the gain falls by 20 log10(2) / (2p) = 10 log10(2) / p
    // dB there, 2.006867 dB at p = 1.5.
    sweep(COMPRESS_SAT_V, CHECK_LO_V);
    check("compression at RAPP_SAT_V", small_gain_db - db(magnitude(COMPRESS) / COMPRESS_SAT_V),
          2.0068666377598747, 1.0e-3);

    // extracted parameters
    if (!(RF_AMP_V > 0.0) || !(LO_AMP_V > 0.0)) begin
      $display("check bench levels: RF_AMP_V %g and LO_AMP_V %g must be positive, FAILED",
               RF_AMP_V, LO_AMP_V);
      failures++;
    end else begin
      sweep(RF_AMP_V, LO_AMP_V);
      gain_db = db(magnitude(BENCH) / RF_AMP_V);
      factors_db = db(G_RF) + db(bench.k_rf) + db(bench.g_sw) + db(G_BUF) + db(bench.compression);
      check("bench gain against its factors", gain_db, factors_db, 1.0e-6);
      check("bench in quadrature", phasor_im[BENCH] / RF_AMP_V, 0.0, 1.0e-9);

      $display("model_gain_db = %.6f", gain_db);
      $display("if_amplitude_v = %.9e", magnitude(BENCH));
      $display("lo_feedthrough_v = %.9e", feedthrough_level[BENCH]);
      $display("g_rf_db = %.6f", db(G_RF));
      $display("k_rf_db = %.6f", db(bench.k_rf));
      $display("g_sw_db = %.6f", db(bench.g_sw));
      $display("g_buf_db = %.6f", db(G_BUF));
      $display("compression_db = %.6f", db(bench.compression));
    end

    // 10 us of the bench model at 20 GS/s
    if ($value$plusargs("waveform=%s", wave_path)) begin
      wave_file = $fopen(wave_path, "w");
      if (wave_file == 0) begin
        $display("check waveform file %s: cannot open, FAILED", wave_path);
        failures++;
      end else begin
        $fwrite(wave_file, "if_out lo_feedthrough\n");
        for (int n = 0; n < WAVE_SAMPLES; n++) begin
          wave_angle = 2.0 * PI * IF_FREQUENCY * n * WAVE_STEP_PS * 1.0e-12;
          rf_i = RF_AMP_V * $cos(wave_angle);
          rf_q = RF_AMP_V * $sin(wave_angle);
          lo_amp = LO_AMP_V;
          #(WAVE_STEP_PS);
          $fwrite(wave_file, "%.12e %.12e\n", if_out[BENCH], feedthrough[BENCH]);
        end
        $fclose(wave_file);
        $display("waveform samples %0d at %0d ps", WAVE_SAMPLES, WAVE_STEP_PS);
      end
    end

    if (failures == 0) begin
      $display("lbm_mixer_model self-check passed");
    end else begin
      $fatal(1, "lbm_mixer_model self-check failed, %0d checks", failures);
    end
    $finish;
  end

endmodule
