#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run_review.sh  strike campaigns for the Quatro latch review
# ----------------------------------------------------------------------

set -euo pipefail
cd "$(dirname "$0")"

out=${REVIEW_SCRATCH:-/tmp/review_quatro}/results
rm -rf "$out"
mkdir -p "$out"
run=./run_strikes.py

widths() {
    python3 -c "import sys; a, n = float(sys.argv[1]), int(sys.argv[2]); \
print(','.join('%.2fu' % (a + 0.1 * i) for i in range(n)))" "$1" "$2"
}

# ----------------------------------------------------------------------
# strike source and corner checks
# ----------------------------------------------------------------------
$run check --out "$out/check" > "$out/check.txt"

# ----------------------------------------------------------------------
# plan and guarded latch at tt
# ----------------------------------------------------------------------
$run sweep --deck quatro_plan.cir --wp12 1.00u --cnode 5f,2f \
    --charge 100f,50f,25f,10f --out "$out/tt_plan.csv" > "$out/tt_plan.txt"
$run sweep --deck quatro_guarded.cir --wp12 0.30u --cnode 5f,2f \
    --charge 100f,50f,25f,10f --out "$out/tt_guarded.csv" > "$out/tt_guarded.txt"
$run sweep --deck quatro_plan.cir --wp12 1.00u --cnode 5f,2f \
    --charge 12f,14f,16f,18f,20f,22f --node cd \
    --out "$out/tt_plan_threshold.csv" > "$out/tt_plan_threshold.txt"

# ----------------------------------------------------------------------
# P1 and P2 width at tt
# ----------------------------------------------------------------------
$run sweep --deck quatro_plan.cir \
    --wp12 0.15u,0.20u,0.30u,0.40u,0.50u,0.60u,0.80u,1.00u,1.50u,2.00u,3.00u \
    --cnode 5f,2f --out "$out/tt_plan_width.csv" > "$out/tt_plan_width.txt"
$run sweep --deck quatro_plan.cir \
    --wp12 "$(python3 -c "print(','.join('%.2fu' % (0.5 + 0.02 * i) for i in range(16)))")" \
    --out "$out/tt_plan_width_fine.csv" > "$out/tt_plan_width_fine.txt"
$run sweep --deck quatro_plan.cir --wp12 "$(widths 0.3 8)" --cnode 5f,2f --node ab \
    --out "$out/tt_plan_width_ab.csv" > "$out/tt_plan_width_ab.txt"

# ----------------------------------------------------------------------
# corners
# ----------------------------------------------------------------------
$run sweep --deck quatro_plan.cir --corner tt,ss,ff,sf,fs --point nom,slow,fast \
    --wp12 0.80u,0.90u,1.00u --cnode 5f,2f \
    --out "$out/corner_plan.csv" > "$out/corner_plan.txt"
$run sweep --deck quatro_guarded.cir --corner tt,ss,ff,sf,fs --point nom,slow,fast \
    --wp12 0.30u --cnode 5f,2f \
    --out "$out/corner_guarded.csv" > "$out/corner_guarded.txt"
$run sweep --deck quatro_plan.cir --corner tt,ss,ff,sf,fs --point nom,slow,fast \
    --wp12 "$(widths 0.3 18)" --node a --state 0 \
    --out "$out/corner_plan_width_a0.csv" > "$out/corner_plan_width_a0.txt"
$run sweep --deck quatro_plan.cir --corner tt,ss,ff,sf,fs --point nom,slow,fast \
    --wp12 "$(widths 0.3 18)" --node b --state 1 \
    --out "$out/corner_plan_width_b1.csv" > "$out/corner_plan_width_b1.txt"

# ----------------------------------------------------------------------
# long windows
# ----------------------------------------------------------------------
# The 5 ns window hides slow recoveries near the width limit, so the
# A strike is repeated over 105 ns and the D strike over 1 us.
$run sweep --deck quatro_plan.cir --corner tt,fs --wp12 "$(widths 0.3 7)" \
    --node a --state 0 --tstop 106n \
    --out "$out/long_plan_a0_nom.csv" > "$out/long_plan_a0_nom.txt"
$run sweep --deck quatro_plan.cir --corner ss --point slow --wp12 "$(widths 0.3 7)" \
    --node a --state 0 --tstop 106n \
    --out "$out/long_plan_a0_ss.csv" > "$out/long_plan_a0_ss.txt"
$run sweep --deck quatro_plan.cir --wp12 1.00u --node d --state 0 --tstop 1006n \
    --out "$out/long_plan_d0.csv" > "$out/long_plan_d0.txt"

# ----------------------------------------------------------------------
# tables into the bench
# ----------------------------------------------------------------------
# Reached only when every campaign above finished, so results/ never
# mixes tables of two runs.
cp "$out"/*.csv results/
