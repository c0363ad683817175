#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set}"

# FLOW
# Every run starts afresh, because the flow's make rules miss changes of the configuration.
# Two threads at most, because the flow shares the machine with the simulations.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out"/selpa_dig.*
start=$SECONDS
status=0
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" SELPA_ROOT="$root" WORK_HOME="$out" \
    NUM_CORES=2 finish > "$out/flow.log" 2>&1 || status=$?
if [ "$status" != 0 ]; then
    tail -n 30 "$out/flow.log" >&2
    echo "run_flow: the flow failed, see $out/flow.log" >&2
    exit 1
fi

# RESULTS
results="$out/results/ihp-sg13g2/selpa_dig/base"
for suffix in v spef odb sdc; do
    cp "$results/6_final.$suffix" "$out/selpa_dig.$suffix"
done
echo "run_flow: $out/selpa_dig.v in $((SECONDS - start)) s" >&2
