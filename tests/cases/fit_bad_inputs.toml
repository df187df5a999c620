# Command lines that jeslad fit-mismatch must refuse, each with a piece of its message

[[case]]
about = "width below the kit's minimum"
args = ["--device", "res_xhigh_po", "--sizes", "0.05x4,2x8,4x16"]
says = "width 0.05 um is below the kit's minimum of 0.35 um"

[[case]]
about = "zero length"
args = ["--device", "res_high_po", "--sizes", "1x0,2x8,4x16"]
says = "length 0 um is below the kit's minimum of 0.5 um"

[[case]]
about = "one size repeated"
args = ["--device", "res_high_po", "--sizes", "1x4,1x4,1x4"]
says = "size 1x4 is repeated"

[[case]]
about = "one size repeated in another spelling"
args = ["--device", "res_high_po", "--sizes", "1x4,2x8,1.0x4.00"]
says = "size 1.0x4.00 is repeated"

[[case]]
about = "two sizes for two terms"
args = ["--device", "res_high_po", "--sizes", "1x4,2x8"]
says = "2 distinct sizes cannot fit 2 terms"

[[case]]
about = "a device that the kit does not have"
args = ["--device", "nokit", "--sizes", "1x4,2x8,4x16"]
says = "unknown device 'nokit'"

[[case]]
about = "a size without its length"
args = ["--device", "res_high_po", "--sizes", "1x4,2x,4x16"]
says = "size '2x' is not WxL in um"

[[case]]
about = "a size with a unit"
args = ["--device", "res_high_po", "--sizes", "1umx4um,2x8,4x16"]
says = "size '1umx4um' is not WxL in um"

[[case]]
about = "a negative width"
args = ["--device", "res_high_po", "--sizes=-1x4,2x8,4x16"]
says = "size '-1x4' is not WxL in um"

[[case]]
about = "an empty size"
args = ["--device", "res_high_po", "--sizes", "1x4,,4x16"]
says = "size '' is not WxL in um"

[[case]]
about = "three sizes of one width"
args = ["--device", "res_high_po", "--sizes", "1x4,1x8,1x16"]
says = "every size has the same width"

[[case]]
about = "three sizes of one area"
args = ["--device", "res_high_po", "--sizes", "1x4,2x2,4x1"]
says = "every size has the same area"

[[case]]
about = "a model without mismatch"
args = ["--device", "res_high_po", "--sizes", "1x4,2x8,4x16", "--runs", "2", "--instances", "10",
        "--lib", "tests/cases/fit_no_mismatch.lib.spice"]
says = "has no mismatch to fit"

[[case]]
about = "a section without mismatch"
args = ["--device", "res_high_po", "--sizes", "1x4,2x8,4x16", "--section", "tt"]
says = "section 'tt' is not a mismatch section"

[[case]]
about = "the kit's process Monte Carlo section, which draws no mismatch"
args = ["--device", "res_high_po", "--sizes", "1x4,2x8,4x16", "--section", "mc"]
says = "section 'mc' is not a mismatch section"

[[case]]
about = "seeds past the largest that ngspice keeps apart"
args = ["--device", "res_high_po", "--sizes", "1x4,2x8,4x16", "--seed", "2147483600"]
says = "leave 1 to 2147483647"

[[case]]
about = "a model whose body is not a number, which ngspice refuses"
args = ["--device", "res_high_po", "--sizes", "1x4,2x8,4x16", "--runs", "2", "--instances", "10",
        "--lib", "tests/cases/fit_nan_model.lib.spice"]
says = "ngspice failed on"

[[case]]
about = "a library that is not there"
args = ["--device", "res_high_po", "--sizes", "1x4,2x8,4x16", "--lib", "tests/cases/missing.lib.spice"]
says = "no model library at tests/cases/missing.lib.spice"

[[case]]
about = "a section that the library does not have"
args = ["--device", "res_high_po", "--sizes", "1x4,2x8,4x16", "--runs", "2", "--instances", "10",
        "--section", "nokit_mm"]
says = "ngspice failed on"

[[case]]
about = "one run a size, which leaves no spread between runs to speak of"
args = ["--device", "res_high_po", "--sizes", "1x4,2x8,4x16", "--runs", "1"]
says = "at least 2 runs are needed"
