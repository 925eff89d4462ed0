# ------------------------------------------------------------------------
# datasheet_config.toml
# Small configuration for the datasheet writer tests
# ------------------------------------------------------------------------

[library]
cells = ["cowbird_bias", "cowbird_ota", "cowbird_output", "cowbird_feedback"]

[[bench]]
name = "ac"
deck = "bench/ac.sp"

[[bench]]
name       = "flow"
command    = "python3 -m cowbird.flow"
no_corners = "the flow times its own slow and fast standard-cell corners"

# ---------------------------------------------------------------- rows

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 39.5
max    = 40.5
unit   = "dB"
about  = "Gain at 10 Hz, untrimmed, extracted OTA core"

[[spec]]
name   = "bandwidth"
figure = "ac.f3db_hz"
min    = 250
unit   = "Hz"
about  = "Upper -3 dB frequency into 10 pF"

[[spec]]
name   = "noise"
figure = "noise.noise_uvrms"
max    = 6.0
unit   = "uVrms"
about  = "Input-referred noise, 0.5 to 250 Hz, extracted OTA core"

[[spec]]
name    = "noise_stretch"
figure  = "noise.noise_uvrms"
max     = 4.0
unit    = "uVrms"
stretch = true
about   = "Input-referred noise, stretch"

[[spec]]
name   = "startup"
figure = "startup.ibias_ua"
min    = 0.5
max    = 2.0
unit   = "uA"
about  = "Bias current after a 0 V supply ramp"

[[spec]]
name   = "trim"
figure = "trim.ibias_trimmed_ua"
at     = {temp = 27, vdd = [1.1, 1.2, 1.3]}
min    = 0.95
max    = 1.05
unit   = "uA"
about  = "Bias current after trim at 1.2 V, 27 C, held across supply"

[[spec]]
name    = "window_tail_mismatch"
figure  = "window.tail_margin_mv"
samples = 30
min     = 0
unit    = "mV"
about   = "Tail margin over 4 UT, 30 mismatch samples at tt"

[[spec]]
name   = "pseudo_r0_gp"
figure = "pseudores.r0_gp_gohm"
min    = 2000
unit   = "Gohm"
about  = "gp pseudo-resistor at 0 V"

[[spec]]
name   = "restore_error"
figure = "cosim.restore_error_mv"
max    = 1
unit   = "mV"
about  = "gp, gn and out from vref 1 ms into restore"

[[spec]]
name   = "input_settle_error"
figure = "recovery.gp_error_mv"
max    = 5
unit   = "mV"
about  = "gp from vref at the end of input settle, mean over a mains period"

[[spec]]
name   = "release_step"
figure = "recovery.release_step_mv"
max    = 15
unit   = "mV"
about  = "Output baseline from vref after a 300 mV electrode step"

[[spec]]
name   = "tau_input_settle"
figure = "settle.tau_gp_s"
min    = 0.3
max    = 0.9
unit   = "s"
about  = "Time constant of gp in input settle"

[[spec]]
name    = "logic_setup"
figure  = "flow.setup_slack_ns"
corners = ["tt"]
reason  = "the flow times its own slow and fast corners with a 5% derate"
min     = 0
unit    = "ns"
about   = "Worst setup slack, slow and fast corners"

[[spec]]
name    = "logic_route"
figure  = "flow.violations"
corners = ["tt"]
reason  = "the flow checks its routed layout once"
max     = 0
about   = "Routing and DRC violations"

[[spec]]
name   = "spare_margin"
figure = "window.spare_margin_mv"
min    = 0
unit   = "mV"
about  = "Margin of a row that no group names"
