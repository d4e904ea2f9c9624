#!/bin/sh
# Prove the mapped small design equal to its source
set -eu

if [ $# -ne 3 ]; then
    echo "usage: $0 MAPPED_NETLIST VERILOG_DIR OUT_DIR" >&2
    exit 2
fi
netlist=$1
verilog_dir=$2
out_dir=$3
synth_dir=$(dirname "$0")
design=$synth_dir/small.v
log=$out_dir/prove.log
sat_time_limit=30

# Check the inputs
for file in "$design" "$netlist"; do
    if [ ! -f "$file" ]; then
        echo "prove.sh: no file $file" >&2
        exit 1
    fi
done
if [ ! -d "$verilog_dir" ]; then
    echo "prove.sh: no cell module folder $verilog_dir" >&2
    exit 1
fi

# Refuse a cell module folder with a blank or a quote in its path
# The path is given to hierarchy -libdir unquoted, because that option keeps quotes as part of the path.
case $verilog_dir in
    *[[:space:]\"\']*)
        echo "prove.sh: the cell module folder $verilog_dir must not contain blanks or quotes" >&2
        exit 1
        ;;
esac

mkdir -p "$out_dir"
rm -f "$log"
echo "prove.sh: proving $netlist equal to $design"

# Run the proof
# Every warning is made an error, because an implicit wire or a skipped construct can change a cell function unnoticed.
# The cell modules are read without -specify, because sat has no model for the $specify2 cells that it creates.
# A netlist that defines its own modules is refused, because they would replace the cell modules.
status=0
TMPDIR=/tmp yosys -q -e '.' -l "$log" -p "
read_verilog \"$design\"
rename small_logic gold
read_verilog \"$netlist\"
select -assert-mod-count 2 *
rename small_logic gate
select -assert-none gate/t:\$*
hierarchy -check -libdir $verilog_dir
flatten
check -assert
select -assert-none t:* t:\$* %d
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
sat -verify -prove-asserts -show-ports -timeout $sat_time_limit miter
" || status=$?

# Explain the failure
if [ "$status" -ne 0 ]; then
    missing=$(sed -n "s/^ERROR: Module \`\\\\\([^']*\)' referenced in module .* is not part of the design.*/\1/p" "$log" | sort -u)
    for cell in $missing; do
        echo "prove.sh: no Verilog module for cell $cell in $verilog_dir" >&2
    done
    if grep -qF "modules instead of the asserted 2" "$log"; then
        echo "prove.sh: $netlist must define module small_logic and no other module" >&2
    fi
    if grep -qF "selection is not empty: gate/t:" "$log"; then
        echo "prove.sh: $netlist holds unmapped internal cells" >&2
    fi
    if grep -qF "selection is not empty: t:* t:" "$log"; then
        echo "prove.sh: a cell module was not flattened, it may be a blackbox" >&2
    fi
    if grep -q "model found: FAIL" "$log"; then
        echo "prove.sh: $netlist differs from $design, the counterexample is in $log" >&2
    fi
    if grep -qF "proof did time out" "$log"; then
        echo "prove.sh: the proof was not decided within $sat_time_limit s" >&2
    fi
    echo "prove.sh: yosys failed with status $status, see $log" >&2
    exit "$status"
fi

# Check that sat reported the proof
if ! grep -q "no model found: SUCCESS" "$log"; then
    echo "prove.sh: yosys exited with status 0 but $log holds no successful proof" >&2
    exit 1
fi
cells=$(sed -n "s/^Generating RTLIL representation for module \`\\\\\([^']*\)'.*/\1/p" "$log" | grep -vx small_logic | sort -u | paste -sd ' ' -)
echo "prove.sh: cell modules read from $verilog_dir: $cells"
echo "prove.sh: proved $netlist equal to $design"
