kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 105
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "function_typical"
figure = "stage.recon_error_lsb"
max = 1.0
unit = "LSB"
about = "input rebuilt from code and residue"
corners = ["tt"]

[[spec]]
name = "function"
figure = "stage.recon_error_lsb"
max = 1.0
unit = "LSB"
about = "input rebuilt from code and residue"

[[spec]]
name = "comparator_threshold"
figure = "comparator.threshold_error_mv"
max = 60
unit = "mV"
about = "worst threshold error"
samples = 30

[[spec]]
name = "amp_phase_margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"
about = "differential loop of the amplify phase"

[[spec]]
name = "noise"
figure = "noise.input_uv"
max = 200
unit = "uV rms"
about = "input-referred noise"
at = {temp = 105}

[[spec]]
name = "pipeline_sndr"
figure = "pipeline.sndr_db"
min = 58
unit = "dB"
about = "model SNDR near Nyquist"
stretch = true
corners = ["tt"]
