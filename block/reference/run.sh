#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   reference run of a synchronous mod-18 counter
# ----------------------------------------------------------------------------

set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=${1:-$root/build/reference}
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

# ---- environment -----------------------------------------------------------

mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys abc can hang under a long TMPDIR, so the temporary files go to /tmp.
export TMPDIR=/tmp

cores=$(nproc)
cores=${NUM_CORES:-$(( cores < 4 ? cores : 4 ))}

# Outside a Nix shell ORFS looks for its tools under $FLOW_HOME/../tools,
# which is empty here, so the tools on PATH are named explicitly.
openroad=$(command -v openroad)
yosys=$(command -v yosys)
sta=$(command -v sta)
klayout=$(command -v klayout)

# ---- flow ------------------------------------------------------------------

# Earlier results of this design are removed so that every stage runs again.
for folder in logs objects reports results; do
  rm -rf "${work:?}/$folder/sky130hd/counter18_sync"
done

start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
      DESIGN_CONFIG="$here/config.mk" \
      WORK_HOME="$work" \
      NUM_CORES="$cores" \
      OPENROAD_EXE="$openroad" \
      YOSYS_EXE="$yosys" \
      OPENSTA_EXE="$sta" \
      >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi
elapsed=$(( $(date +%s) - start ))

# ---- figures ---------------------------------------------------------------

results=$work/results/sky130hd/counter18_sync/base
logs=$work/logs/sky130hd/counter18_sync/base
seed=$(grep -o -- '-or_seed [0-9]*' "$logs/5_2_route.log" | head -n 1 \
  | cut -d " " -f 2 || true)

echo "openroad        $("$openroad" -version | head -n 1)"
echo "yosys           $("$yosys" -V)"
echo "klayout         $("$klayout" -v)"
echo "orfs            $FLOW_HOME (no version record)"
echo "seed            ${seed:-none} (detailed_route -or_seed)"
echo "cores           $cores"
echo "flow wall time  $elapsed s"
echo "gds             $results/6_final.gds"
echo

"$openroad" -python -no_init -no_splash -exit \
  "$here/../figures.py" "$results/6_final.odb"
