#!/usr/bin/env bash
# Test-mode controller logic bench
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic}"
pdk_root="${PDK_ROOT:-/opt/pdk}"
cells="$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# Pick the design view
case "${1:-}" in
    "")
        view="rtl"
        design=("$root/rtl/tm_ctrl.sv")
        ;;
    --gates)
        # The kit's cell models need FUNCTIONAL and a unit delay under Icarus.
        view="gates"
        design=(-DFUNCTIONAL "-DUNIT_DELAY=#1" "$root/build/tm_ctrl_gates.v"
                "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v")
        ;;
    *)
        echo "usage: $0 [--gates]" >&2
        exit 2
        ;;
esac

# Check tools
for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "logic_bench: $tool not found" >&2
        exit 2
    fi
done
mkdir -p "$work"

# Build and run one bench, then print its figure
run_bench() {
    local bench="$1" figure="$2"
    local image="$work/${bench}_${view}.vvp" log="$work/${bench}_${view}.log"

    echo "logic_bench: building $bench on the $view view"
    if ! iverilog -g2012 -o "$image" "$root/tb/$bench.sv" "${design[@]}"; then
        echo "logic_bench: $bench did not compile" >&2
        exit 1
    fi

    echo "logic_bench: running $bench"
    if ! (cd "$work" && vvp -n "$image") >"$log" 2>&1; then
        cat "$log"
        echo "logic_bench: $bench crashed" >&2
        exit 1
    fi
    grep -E '^(FAIL|UNKNOWN)' "$log" | head -n 20 || true

    if ! grep -E "^$figure = [0-9]+\$" "$log"; then
        cat "$log"
        echo "logic_bench: $bench printed no $figure" >&2
        exit 1
    fi
}

run_bench tm_ctrl_tb failures
run_bench tm_ctrl_reset_tb unknown_outputs
