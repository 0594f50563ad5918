#!/usr/bin/env bash
# Delay of one hold-padding path at tt_025C_1v28 and ss_n40C_1v28, and their ratio.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
run=${RUN_DIR:-build/review/hold_path_ratio}
mkdir -p "$run"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# The kit's own SPICE netlists carry no junction areas or wiring, and ran 1.4 to 1.8 times
# faster than its ss_n40C_1v28 Liberty; Magic's extraction of the kit layouts agrees with it.
signoff extract signoff/ivmon.toml sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__dlygate4sd1_1 > "$run/extract.out" 2>&1 \
    || { echo "signoff extract failed, see $run/extract.out"; exit 1; }
extracted=$(pwd)/build/extracted

declare -A delay
for corner in "tt 25" "ss -40"; do
    set -- $corner
    deck="$run/$1.sp"
    sed -e "s|PDK_ROOT_VALUE|$PDK_ROOT|g" -e "s|EXTRACTED_VALUE|$extracted|g" -e "s|CORNER_VALUE|$1|" -e "s|TEMP_VALUE|$2|" \
        "$here/hold_path_ratio.sp" > "$deck"
    # ngspice writes bsim4v5.out into its working folder, so it runs inside the run folder
    (cd "$run" && ngspice -b "$1.sp" > "$1.out" 2>&1) || { echo "ngspice failed at $1, see $run/$1.out"; exit 1; }
    line=$(grep '^RESULT' "$run/$1.out") || { echo "no result at $1, see $run/$1.out"; exit 1; }
    read -r _ _ rise _ fall <<< "$line"
    for value in "$rise" "$fall"; do
        [[ "$value" =~ ^[0-9.eE+-]+$ ]] || { echo "unreadable delay '$value' at $1"; exit 1; }
    done
    delay[$1]=$(python3 -c "print(max($rise, $fall) * 1e9)")
    echo "$1: path delay $(python3 -c "print(f'{max($rise, $fall) * 1e9:.3f}')") ns (rise $rise s, fall $fall s)"
done
python3 -c "print(f'ss / tt delay ratio: {${delay[ss]} / ${delay[tt]}:.2f}')"

# SECOND SOURCE
sta -no_splash -exit "$here/hold_path_sta.tcl" > "$run/sta.out" 2>&1 || { echo "sta failed, see $run/sta.out"; exit 1; }
arrival=$(awk '/data arrival time/ { print $1; exit }' "$run/sta.out")
launch=$(awk '$NF == "(sky130_fd_sc_hd__buf_1)" && $4 == "xdrv/X" { print $2; exit }' "$run/sta.out")
[[ "$arrival" =~ ^[0-9.]+$ && "$launch" =~ ^[0-9.]+$ ]] || { echo "no arrival in $run/sta.out"; exit 1; }
python3 -c "print(f'ss from the kit Liberty in OpenSTA: {$arrival - $launch:.3f} ns, {($arrival - $launch) / ${delay[ss]} - 1:+.1%} from ngspice')"
