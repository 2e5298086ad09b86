`timescale 1ps / 1ps

// Real-number baseband model of lbm_mixer, from the RF pin to the differential IF at the loads.
// The RF input is the complex envelope x about the LO, so the IF is Re{x} scaled by each stage
// of the chain, v_if = G_rf * k_rf * G_sw(V_lo) * G_buf * c(|x|) * Re{x}, where k_rf is the loss
// of differential drive from the RF balun's imbalance and c is a Rapp curve fitted through two
// compression steps. G_sw(V_lo) is a tanh law fitted through two LO levels.
// The LO balun's imbalance leaves the gain of the hard-switched quad alone, but the LO common
// mode it leaves at the quad gates feeds through to the loads as a tone at the LO frequency.
// FT_GAIN is a fit through one LO level, so the feedthrough is exact there and an estimate elsewhere.
module lbm_mixer_model #(
    // Defaults: the model bench's parameters at tt, from signoff sim signoff/mixer.toml model --corner tt at commit 374807c,
    // written by python3 -m lbm_measure.model_defaults. Edit them only through it.
    parameter real G_RF               = 4.479103977,  // .ac at 2.44 GHz, 2 abs(v(rf_gp) / v(rf_in))
    parameter real RF_AMP_ERROR       = 0.000488466994,  // .ac at 2.44 GHz, abs(v(rf_gn) / v(rf_gp)) - 1
    parameter real RF_PHASE_ERROR_DEG = -0.6473052317,  // .ac at 2.44 GHz, angle of -v(rf_gn) / v(rf_gp)
    parameter real G_SW_MAX           = 1.345959051,  // tanh fit through the LO at -5 and -11 dBm
    parameter real LO_SAT_V           = 0.2619108992,  // tanh fit through the LO at -5 and -11 dBm
    parameter real G_BUF              = 0.8438983058,  // .ac at 20 MHz, ifx to the loads
    parameter real RAPP_SAT_V         = 0.1135328967,  // Rapp fit through the RF at -12 and -6 dBm
    parameter real RAPP_P             = 1.384380058,  // Rapp fit through the RF at -12 and -6 dBm
    parameter real LO_AMP_ERROR       = 0.04054623925,  // transient at -5 dBm LO, abs(v(lo_gn) / v(lo_gp)) - 1
    parameter real LO_PHASE_ERROR_DEG = -1.307332865,  // transient at -5 dBm LO, angle of -v(lo_gn) / v(lo_gp)
    parameter real FT_GAIN            = 0.0562645556,  // fit through the -5 dBm LO run, LO tone at the loads over lo_cm
    parameter real RF_PIN_RATIO       = 0.5151068482  // .ac at 2.44 GHz, abs(v(rf_in) / v(rf_src))
) (
    input  real rf_i,
    input  real rf_q,
    input  real lo_amp,
    output real if_out,
    output real lo_feedthrough
);

  localparam real PI = 3.14159265358979323846;

  real envelope;
  real k_rf;
  real g_sw;
  real compression;
  real lo_common_mode;

  // abs(1 + sign * (1 + a) e^(j phi)) of a balun pair
  function automatic real pair_magnitude(input real amplitude_error, input real phase_error_deg,
                                         input real sign);
    real ratio;
    real phase;
    ratio = 1.0 + amplitude_error;
    phase = phase_error_deg * PI / 180.0;
    return $hypot(1.0 + sign * ratio * $cos(phase), sign * ratio * $sin(phase));
  endfunction

  // gain chain
  assign k_rf = pair_magnitude(RF_AMP_ERROR, RF_PHASE_ERROR_DEG, 1.0) / 2.0;
  assign g_sw = G_SW_MAX * $tanh(lo_amp / LO_SAT_V);
  assign envelope = $hypot(rf_i, rf_q);
  assign compression = $pow(1.0 + $pow(envelope / RAPP_SAT_V, 2.0 * RAPP_P), -1.0 / (2.0 * RAPP_P));

  assign if_out = G_RF * k_rf * g_sw * G_BUF * compression * rf_i;

  // LO feedthrough
  assign lo_common_mode = (lo_amp / 2.0) * pair_magnitude(LO_AMP_ERROR, LO_PHASE_ERROR_DEG, -1.0)
                          / pair_magnitude(LO_AMP_ERROR, LO_PHASE_ERROR_DEG, 1.0);

  assign lo_feedthrough = FT_GAIN * lo_common_mode;

endmodule
