#!/bin/sh
# ------------------------------------------------------------
# run_seq.sh : sequencer benches, figures for signoff
# ------------------------------------------------------------
# Run from the project root. Builds the Verilator bench and the Icarus
# reset test (unless --no-build), runs both and prints:
#   failures = N, reset_unknown = N, checks = N
# Exits non-zero when a tool is missing, a build fails or a bench prints
# no figure; a bench that runs and counts failures still exits 0.

set -u
build=build/seq
logs=${SIGNOFF_DIR:-$build}

fail() {
    echo "run_seq: $*" >&2
    exit 2
}

# tools
for tool in verilator iverilog make c++; do
    command -v "$tool" > /dev/null 2>&1 || fail "missing tool: $tool"
done
# the vvp of the same Icarus install, as another one may be on PATH
vvp=$(dirname "$(command -v iverilog)")/vvp
[ -x "$vvp" ] || fail "missing tool: $vvp"
[ -f rtl/seq.sv ] || fail "run from the project root (rtl/seq.sv not found)"

# build
if [ "${1:-}" != "--no-build" ]; then
    mkdir -p "$build"
    make -s -f rtl/Makefile.seq seq-bench seq-reset > "$logs/seq_build.log" 2>&1 \
        || { cat "$logs/seq_build.log" >&2; fail "build failed"; }
fi
[ -x "$build/bench/seq_bench" ] || fail "no bench binary: $build/bench/seq_bench"
[ -f "$build/reset/seq_reset.vvp" ] || fail "no reset test: $build/reset/seq_reset.vvp"

# Verilator bench
"$build/bench/seq_bench" > "$logs/seq_bench.log" 2>&1
bench_status=$?
checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$logs/seq_bench.log")
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$logs/seq_bench.log")
[ -n "$checks" ] && [ -n "$failures" ] \
    || { tail -20 "$logs/seq_bench.log" >&2; fail "bench printed no figures (exit $bench_status)"; }
[ "$checks" -gt 0 ] || fail "bench made no checks"
if [ "$bench_status" -ne 0 ] && [ "$failures" -eq 0 ]; then
    fail "bench exited $bench_status with no failure counted"
fi

# Icarus reset test
"$vvp" -n "$build/reset/seq_reset.vvp" > "$logs/seq_reset.log" 2>&1
reset_status=$?
unknown=$(sed -n 's/^reset_unknown = \([0-9][0-9]*\)$/\1/p' "$logs/seq_reset.log")
samples=$(sed -n 's/^samples = \([0-9][0-9]*\)$/\1/p' "$logs/seq_reset.log")
[ "$reset_status" -eq 0 ] && [ -n "$unknown" ] && [ -n "$samples" ] \
    || { tail -20 "$logs/seq_reset.log" >&2; fail "reset test printed no figures (exit $reset_status)"; }
[ "$samples" -gt 0 ] || fail "reset test took no samples"

# figures
echo "failures = $failures"
echo "reset_unknown = $unknown"
echo "checks = $checks"
