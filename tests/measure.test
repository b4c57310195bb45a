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
