#!/usr/bin/env bash
# Planted faults (check f). For each row of LIST: copy the source tree,
# apply the patch to the copy (never to the product), rebuild (once per
# patch), run the main job on the row's netlist class, and require that the
# named check fails on the named entry with a value outside its tolerance
# -- in the faulty run -- while the same verdict passes in the clean run
# (build/ of this tree). A crash, a simulator error or a missing verdict is
# not a catch: the fault test fails. The copies share this tree's ngspice
# work folder, so decks the patch does not change are reused.
set -uo pipefail
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
PAD=${PAD:-sky130_fd_io__top_gpiov2}
CORNER=${CORNER:-tt_tt_025C_1v80_3v30}
FAULT_ROOT=${FAULT_ROOT:-$(mktemp -d /tmp/napin-faults.XXXXXX)}
export NAPIN_WORK=${NAPIN_WORK:-$ROOT/build/work}
pass=0; fail=0
verdict() { # file check entry -> prints "pass value" or nothing
  python3 - "$1" "$2" "$3" <<'PY'
import json,sys
vs=json.load(open(sys.argv[1]))
m=[v for v in vs if v["check"]==sys.argv[2] and v["entry"]==sys.argv[3]]
if len(m)!=1: sys.exit(3)
v=m[0]
print("pass" if v["pass"] else "fail", v["value"], v["limit"], "|", v["detail"])
PY
}
while IFS='|' read -r patch class check entry pins; do
  case "$patch" in ''|\#*) continue;; esac
  patch=$(echo "$patch" | xargs); class=$(echo "$class" | xargs); check=$(echo "$check" | xargs); entry=$(echo "$entry" | xargs)
  # the optional fifth column: the only pins whose capacitance the faulty
  # run measures (`napin run --pin`), for a patch that changes every deck
  pin_args=(); for p in $(echo "${pins:-}" | tr ',' ' '); do pin_args+=(--pin "$p"); done
  case "$patch" in ''|\#*) continue;; esac
  name=${patch%.patch}
  copy="$FAULT_ROOT/$name"
  export CARGO_TARGET_DIR=${FAULT_TARGET:-$FAULT_ROOT/target}
  CLEAN="$ROOT/build/$PAD/$CORNER/$class/verdicts.json"
  if [ ! -f "$CLEAN" ]; then
    echo "faults: $patch ($class): clean run's verdicts missing ($CLEAN): run 'make run' first"; fail=$((fail+1)); continue
  fi
  if [ ! -f "$copy/.napin-fault-built" ]; then
    rm -rf "$copy"; mkdir -p "$copy"
    (cd "$ROOT" && git ls-files -z --cached --others --exclude-standard | xargs -0 -I{} cp --parents {} "$copy/")
    if ! head -3 "$ROOT/tests/faults/$patch" | grep -qi 'deliberate test bug'; then
      echo "faults: $patch does not say in its first lines that it is a deliberate test bug"; fail=$((fail+1)); continue
    fi
    if ! (cd "$copy" && git apply --whitespace=nowarn "$ROOT/tests/faults/$patch"); then
      echo "faults: $patch does not apply"; fail=$((fail+1)); continue
    fi
    # a debug build: the copies' Rust runs for seconds, their ngspice runs
    # are what take time, and a debug build of each copy is several times
    # faster to make than a release one
    if ! (cd "$copy" && cargo build --locked -q 2> "$FAULT_ROOT/$name.build.log"); then
      echo "faults: $patch: copy does not build (see $FAULT_ROOT/$name.build.log)"; fail=$((fail+1)); continue
    fi
    cp "$CARGO_TARGET_DIR/debug/napin" "$copy/napin-fault"
    touch "$copy/.napin-fault-built"
  fi
  (cd "$copy" && ./napin-fault run --pad "$PAD" --corner "$CORNER" --class "$class" "${pin_args[@]}" > "$FAULT_ROOT/$name.$class.run.log" 2>&1)
  rc=$?
  # a run that ends in an error keeps its outputs under build/.failed/
  if [ "$rc" = 0 ]; then got="$copy/build/$PAD/$CORNER/$class/verdicts.json"; else got="$copy/build/.failed/$PAD/$CORNER/$class/verdicts.json"; fi
  if [ ! -f "$got" ]; then
    echo "faults: $patch ($class): NOT CAUGHT on a value -- the run ended (status $rc) without verdicts; see $FAULT_ROOT/$name.$class.run.log"; fail=$((fail+1)); continue
  fi
  clean=$(verdict "$CLEAN" "$check" "$entry"); faulty=$(verdict "$got" "$check" "$entry")
  if [ -z "$clean" ] || [ -z "$faulty" ]; then
    echo "faults: $patch ($class): no single '$check' verdict on '$entry'"; fail=$((fail+1)); continue
  fi
  case "$clean" in pass*) ;; *) echo "faults: $patch ($class): the clean run already fails $check on $entry ($clean): not a usable catch"; fail=$((fail+1)); continue;; esac
  case "$faulty" in
    fail*) echo "faults: $patch ($class) caught by check '$check' on $entry: $faulty (clean: $clean)"; pass=$((pass+1));;
    *) echo "faults: $patch ($class) NOT CAUGHT: $check on $entry still passes ($faulty)"; fail=$((fail+1));;
  esac
done < "$ROOT/tests/faults/LIST"
echo "faults: $pass passed, $fail failed"
[ "$fail" = 0 ]
