#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
    echo "sequencer: give an output folder or set SIGNOFF_DIR" >&2
    exit 2
fi
mkdir -p "$out"

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "sequencer: $tool not found" >&2
        exit 1
    fi
done

# compile and run
for top in fesca_seq_tb fesca_seq_reset_tb; do
    if ! iverilog -g2012 -s "$top" -o "$out/$top.vvp" "$root/rtl/fesca_seq.sv" "$root/tb/$top.sv" \
            >"$out/$top.compile.log" 2>&1; then
        cat "$out/$top.compile.log" >&2
        echo "sequencer: iverilog failed on $top" >&2
        exit 1
    fi
    if ! vvp -n "$out/$top.vvp" >"$out/$top.log" 2>&1; then
        tail -n 20 "$out/$top.log" >&2
        echo "sequencer: vvp failed on $top" >&2
        exit 1
    fi
    grep -Ev '^[a-z_]+ = ' "$out/$top.log" >"$out/$top.messages" || true
    head -n 100 "$out/$top.messages"
    lines=$(wc -l <"$out/$top.messages")
    if [ "$lines" -gt 100 ]; then
        echo "sequencer: $((lines - 100)) more lines in $out/$top.log"
    fi
done

# figures
status=0
figure() {
    local lines
    lines=$(grep -E "^$1 = " "$out/$2.log" || true)
    if [[ $lines =~ ^$1\ =\ [0-9]+$ ]]; then
        echo "$lines"
    else
        echo "sequencer: no single integer '$1' line in $2.log" >&2
        status=1
    fi
}
figure failures fesca_seq_tb
figure checks fesca_seq_tb
figure reset_unknowns fesca_seq_reset_tb
exit $status
