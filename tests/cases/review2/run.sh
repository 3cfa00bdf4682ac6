#!/usr/bin/env bash
# Runs the review checks: hold or pulse [corner ...]
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
build=$(mktemp -d)
echo "work directory $build"

verilog() {
  iverilog -g2012 -o "$build/$1.vvp" "$here/flops.v" "${@:2}"
  vvp -n "$build/$1.vvp"
}

pulse() {
  : "${PDK_ROOT:?PDK_ROOT not set}" "${PDK:?PDK not set}"
  local corner=$1 work="$build/pulse_$1"
  mkdir -p "$work"
  cp "$here/dff_schematic.sp" "$here/dff_pulse_bench.sp" "$work/"
  cp "$PDK_ROOT/$PDK/libs.tech/ngspice/spinit" "$work/.spiceinit"
  echo "set num_threads=1" >> "$work/.spiceinit"
  echo ".lib \"$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice\" $corner" > "$work/models.sp"
  echo "corner $corner"
  (cd "$work" && OMP_NUM_THREADS=1 ngspice -b dff_pulse_bench.sp > ngspice.log 2>&1)
  grep '^result' "$work/ngspice.log" | sed 's/^result /  /'
}

case ${1:-} in
  hold) verilog hold "$here/hold_tb.v" ;;
  pulse)
    shift
    corners=("$@")
    [ ${#corners[@]} -gt 0 ] || corners=(ss tt)
    for corner in "${corners[@]}"; do pulse "$corner"; done
    ;;
  *) echo "usage: $0 hold | pulse [corner ...]" >&2; exit 2 ;;
esac
