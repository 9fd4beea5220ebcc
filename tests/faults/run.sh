#!/usr/bin/env bash
# Planted faults (check f). For each row of LIST: copy the source tree,
# apply the patch to the copy (never to the product), rebuild, run the main
# job, and require that the named check fails on the named entry with a
# value outside its tolerance -- in the faulty run -- while the same
# verdict passes in the clean run (build/ of this tree). A crash, a
# simulator error or a missing verdict is not a catch: the fault test fails.
set -uo pipefail
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
PAD=${PAD:-sky130_fd_io__top_gpiov2}
CORNER=${CORNER:-tt_tt_025C_1v80_3v30}
CLEAN="$ROOT/build/$PAD/$CORNER/verdicts.json"
FAULT_ROOT=${FAULT_ROOT:-$(mktemp -d /tmp/napin-faults.XXXXXX)}
export CARGO_TARGET_DIR=${FAULT_TARGET:-$FAULT_ROOT/target}
pass=0; fail=0
if [ ! -f "$CLEAN" ]; then
  echo "faults: clean run's verdicts missing ($CLEAN): run 'make run' first" >&2
  echo "faults: 0 passed, 1 failed"
  exit 1
fi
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
while IFS='|' read -r patch check entry; do
  patch=$(echo "$patch" | xargs); check=$(echo "$check" | xargs); entry=$(echo "$entry" | xargs)
  case "$patch" in ''|\#*) continue;; esac
  name=${patch%.patch}
  copy="$FAULT_ROOT/$name"
  rm -rf "$copy"; mkdir -p "$copy"
  (cd "$ROOT" && git ls-files -z --cached --others --exclude-standard | xargs -0 -I{} cp --parents {} "$copy/")
  if ! head -3 "$ROOT/tests/faults/$patch" | grep -qi 'deliberate test bug'; then
    echo "faults: $patch does not say in its first lines that it is a deliberate test bug"; fail=$((fail+1)); continue
  fi
  if ! (cd "$copy" && git apply --whitespace=nowarn "$ROOT/tests/faults/$patch"); then
    echo "faults: $patch does not apply"; fail=$((fail+1)); continue
  fi
  if ! (cd "$copy" && cargo build --release --locked -q 2> "$FAULT_ROOT/$name.build.log"); then
    echo "faults: $patch: copy does not build (see $FAULT_ROOT/$name.build.log)"; fail=$((fail+1)); continue
  fi
  (cd "$copy" && "$CARGO_TARGET_DIR/release/napin" run --pad "$PAD" > "$FAULT_ROOT/$name.run.log" 2>&1)
  rc=$?
  got="$copy/build/$PAD/$CORNER/verdicts.json"
  if [ ! -f "$got" ]; then
    echo "faults: $patch: NOT CAUGHT on a value -- the run ended (status $rc) without verdicts; see $FAULT_ROOT/$name.run.log"; fail=$((fail+1)); continue
  fi
  clean=$(verdict "$CLEAN" "$check" "$entry"); faulty=$(verdict "$got" "$check" "$entry")
  if [ -z "$clean" ] || [ -z "$faulty" ]; then
    echo "faults: $patch: no single '$check' verdict on '$entry'"; fail=$((fail+1)); continue
  fi
  case "$clean" in pass*) ;; *) echo "faults: $patch: the clean run already fails $check on $entry ($clean): not a usable catch"; fail=$((fail+1)); continue;; esac
  case "$faulty" in
    fail*) echo "faults: $patch caught by check '$check' on $entry: $faulty (clean: $clean)"; pass=$((pass+1));;
    *) echo "faults: $patch NOT CAUGHT: $check on $entry still passes ($faulty)"; fail=$((fail+1));;
  esac
done < "$ROOT/tests/faults/LIST"
echo "faults: $pass passed, $fail failed"
[ "$fail" = 0 ]
