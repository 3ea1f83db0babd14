# each case edits one line of specs/sar10.toml; "error" is the key that the message must name

[unit_below]
replace = "unit_cap_ff = 27.0"
with = "unit_cap_ff = 9.99"
error = "array.unit_cap_ff"

[unit_above]
replace = "unit_cap_ff = 27.0"
with = "unit_cap_ff = 500.01"
error = "array.unit_cap_ff"

[unit_text]
replace = "unit_cap_ff = 27.0"
with = "unit_cap_ff = \"60\""
error = "array.unit_cap_ff"

[nokit]
replace = "kit = \"ihp-sg13g2\""
with = "kit = \"nokit\""
error = "converter.kit"

[unknown_key]
replace = "vcm_v = 0.6"
with = "vcm_v = 0.6\nspeed = \"fast\""
error = "converter.speed"

[unknown_section]
replace = "[layout]"
with = "[extras]\ncolour = 1\n\n[layout]"
error = "extras"

[missing_key]
replace = "low_bits = 4"
with = ""
error = "array.low_bits"

[bits_disagree]
replace = "high_bits = 5"
with = "high_bits = 4"
error = "array.high_bits"

[no_end_dummies]
replace = "row_units = 33"
with = "row_units = 31"
error = "array.row_units"

[even_row]
replace = "row_units = 33"
with = "row_units = 34"
error = "array.row_units"

[vcm_above_supply]
replace = "supply_v = 1.2\nvcm_v = 0.6"
with = "supply_v = 0.9\nvcm_v = 0.95"
error = "converter.vcm_v"

[resolution]
replace = "resolution_bits = 10"
with = "resolution_bits = 12"
error = "converter.resolution_bits"

[row_two_longer]
replace = "row_units = 33"
with = "row_units = 35"
error = "array.row_units"

[cell_name]
replace = "[array]"
with = "[array]\ncell = \"Cdac-1\""
error = "array.cell"

[low_bits_above]
replace = "low_bits = 4\nhigh_bits = 5"
with = "low_bits = 5\nhigh_bits = 4"
error = "array.low_bits"

[mim_area_above]
replace = "unit_cap_ff = 27.0\nlow_bits = 4\nhigh_bits = 5\n# 31 high units between a flank and the bridge\nrow_units = 33"
with = "unit_cap_ff = 204.84\nlow_bits = 2\nhigh_bits = 7"
error = "array.unit_cap_ff"

[cell_name_of_a_sub_cell]
replace = "[array]"
with = "[array]\ncell = \"cdac_unit\""
error = "array.cell"
