# ----------------------------------------------------------------------------
# measure.test    Tone phasor and port reflection scripts
# ----------------------------------------------------------------------------

set tones [run_case tone_phasor_check]
case tone_amplitude_100mhz { near [figure $tones amp100] 0.3 0.003 }
case tone_amplitude_300mhz { near [figure $tones amp300] 0.1 0.001 }
case tone_phase_sign       { near [figure $tones phase100] -60 0.5 }
case tone_missing_signal   { expr {[figure $tones amp_missing] eq ""} }

set ports [run_case port_gamma_check]
case gamma_resistor_high   { near [figure $ports zre_high] 300 1 }
case gamma_resistor_low    { near [figure $ports zre_low] 33.33 0.2 }
case gamma_db_both         { expr {[near [figure $ports db_high] -6.02 0.05] && [near [figure $ports db_low] -6.02 0.05]} }
case gamma_capacitive_sign { expr {[figure $ports zim_cap] < -10} }

set modes [run_case preamp_mu_check]
case mu_diff_attenuator    { near [figure $modes diff_first] 4.0 0.001 }
case mu_cm_attenuator      { near [figure $modes cm_first] 1.5625 0.001 }
case mu_min_cm_worse       { near [figure $modes min_first] 1.5625 0.001 }
case mu_min_diff_worse     { near [figure $modes min_second] 1.5625 0.001 }
case mu_diff_second        { near [figure $modes diff_second] 1.5625 0.001 }
case mu_unstable_below_one { expr {[figure $modes min_unstable] ne "" && [figure $modes min_unstable] < 1} }
case mu_missing_data       { expr {[figure $modes min_missing] eq ""} }

set levels [run_case compression_point_check]
case compression_output     { near [figure $levels out_known] 1.5 0.001 }
case compression_input      { near [figure $levels in_known] 0.85906 0.0005 }
case compression_not_reached { expr {[figure $levels out_linear] eq ""} }
case compression_missing    { expr {[figure $levels out_missing] eq ""} }
