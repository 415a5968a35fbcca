# Edits of armet/budget.toml that the budget command must refuse in one line: the text to replace, its
# replacement and a part of the error.

[[case]]
old = "fs_hz = 20e6"
new = "fs_hz = 0"
error = "fs_hz must be above zero"

[[case]]
old = "fs_hz = 20e6"
new = "fs_hz = -20e6"
error = "fs_hz must be above zero"

[[case]]
old = "gm_id = 12"
new = "gm_id = 0"
error = "gm_id must be above zero"

[[case]]
old = "gm_id = 12"
new = "gm_id = -12"
error = "gm_id must be above zero"

[[case]]
old = "mim_density_ff_um2 = 2.0"
new = "mim_density_ff_um2 = 0"
error = "mim_density_ff_um2 must be above zero"

[[case]]
old = "mim_density_ff_um2 = 2.0"
new = "mim_density_ff_um2 = -2.0"
error = "mim_density_ff_um2 must be above zero"

[[case]]
old = "vdd = 1.8"
new = "vdd = 0"
error = "vdd must be above zero"

[[case]]
old = "vdd = 1.8"
new = "vdd = -1.8"
error = "vdd must be above zero"

[[case]]
old = "m = [2, 1, 1, 1]"
new = "m = [2, 1, 0, 1]"
error = "m must be above zero"

[[case]]
old = "m = [2, 1, 1, 1]"
new = "m = [2, -1, 1, 1]"
error = "m must be above zero"

[[case]]
old = "m = [2, 1, 1, 1]"
new = "m = [2, 1.5, 1, 1]"
error = "m must be a whole number"

[[case]]
old = "m = [2, 1, 1, 1]"
new = "m = 2"
error = "m must be a list"

[[case]]
old = "bits = 8 "
new = "bits = 8.5 "
error = "bits must be a whole number"

[[case]]
old = "bits = 8 "
new = "bits = 0 "
error = "bits must be at least 1"

[[case]]
old = "temp_c = 85"
new = "temp_c = -273.2"
error = "below absolute zero"

[[case]]
old = "aperture_ps = "
new = "aperture_ps = -1 #"
error = "aperture_ps is negative"
