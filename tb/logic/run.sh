#!/usr/bin/env bash
# Runs one controller bench in Icarus: run.sh logic|reset rtl|routed FOLDER [+strict]
set -euo pipefail
cd "$(dirname "$0")/../.."

if [ $# -lt 3 ]; then
  echo "usage: $0 logic|reset rtl|routed FOLDER [+strict]" >&2
  exit 2
fi
bench=$1
view=$2
folder=$3
shift 3

# design
# The controller instantiates the kit's clock gate, so the RTL is compiled
# with the kit's cell models as a library.
cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
kit=("$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")
case $view in
  rtl)
    design=(rtl/kotsar_ctrl.sv)
    library=("${kit[@]}")
    ;;
  routed)
    # The flow's own target brings the netlist up to date, under its lock.
    mkdir -p "$folder"
    if ! make routed > "$folder/routed.log" 2>&1; then
      tail -20 "$folder/routed.log" >&2
      echo "$0: make routed failed, see $folder/routed.log" >&2
      exit 1
    fi
    design=("${kit[@]}" build/flow/kotsar_ctrl_routed.v)
    library=()
    ;;
  *)
    echo "$0: unknown view $view" >&2
    exit 2
    ;;
esac
for file in "${library[@]}" "${design[@]}"; do
  [ -f "$file" ] || { echo "$0: $file is missing" >&2; exit 1; }
done

# bench
# The reference search of the logic bench needs the comparator without noise.
case $bench in
  logic)
    sources=(model/kotsar.sv tb/logic/logic_bench.sv)
    plusargs=(+kotsar_params=model/params_tt.txt +kotsar_no_noise)
    ;;
  reset)
    sources=(tb/logic/reset_test.sv)
    plusargs=()
    ;;
  *)
    echo "$0: unknown bench $bench" >&2
    exit 2
    ;;
esac

# Icarus warns of every cell's specify block ("sorry: ifnone with an
# edge-sensitive path"), so the compiler's output goes to a log and is shown
# only when it fails.
mkdir -p "$folder"
image=$folder/${bench}_$view.vvp
if ! iverilog -g2012 -o "$image" "${library[@]/#/-l}" "${design[@]}" "${sources[@]}" > "$folder/${bench}_$view.iverilog.log" 2>&1; then
  cat "$folder/${bench}_$view.iverilog.log" >&2
  exit 1
fi
vvp -n "$image" "${plusargs[@]}" "$@"
