#!/bin/sh
# Map the small design onto one library
set -eu

if [ $# -ne 2 ]; then
    echo "usage: $0 LIBERTY OUT_DIR" >&2
    exit 2
fi
library=$1
out_dir=$2
synth_dir=$(dirname "$0")
design=$synth_dir/small.v
mapping_library=$out_dir/$(basename "$library" .lib)_abc.lib
tables_library=$out_dir/$(basename "$library" .lib)_tables.lib
techmap=$out_dir/tied_nand_map.v

mkdir -p "$out_dir"
echo "map.sh: mapping $design onto $library"

# Give ABC lookup tables of a linear library, whose reader needs them
abc_source=$library
rm -f "$tables_library"
if grep -Eq '^[[:space:]]*delay_model[[:space:]]*:[[:space:]]*generic_cmos' "$library"; then
    "${PYTHON:-python3}" "$synth_dir/linear_tables.py" "$library" "$tables_library"
    abc_source=$tables_library
fi

# Add a tied OAI21 as a NAND2 for ABC
"${PYTHON:-python3}" "$synth_dir/tied_nand.py" "$abc_source" "$mapping_library" "$techmap"

# Pick the library for ABC
# Name the tied cells before the techmap, which keeps each name on its OAI21 instance.
abc_library=$abc_source
replace=""
if [ -f "$techmap" ]; then
    abc_library=$mapping_library
    replace="rename -enumerate -pattern tied_nand_% t:*_TIED
techmap -map \"$techmap\""
fi

# Keep the temporary folder of abc short, because abc hangs on a long TMPDIR when TERM is unset or dumb.
# Turn off the SCL cache of abc. Yosys keys it by the library path and reuses it while the library's mtime
# in whole seconds is not newer, so a library rewritten within one second would be mapped onto the old cells.
# Write leftover internal gates as instances (-noexpr) so that a netlist check can see them.
status=0
TMPDIR=/tmp yosys -q -l "$out_dir/yosys.log" -p "
libcache -scl -disable
read_liberty -lib \"$library\"
read_verilog \"$design\"
synth -top small_logic
abc -liberty \"$abc_library\"
$replace
opt_clean
check -assert
stat -liberty \"$library\"
write_verilog -noattr -noexpr \"$out_dir/small_mapped.v\"
" || status=$?

if [ "$status" -ne 0 ]; then
    echo "map.sh: yosys failed with status $status, see $out_dir/yosys.log" >&2
    exit "$status"
fi
echo "map.sh: wrote $out_dir/small_mapped.v"
