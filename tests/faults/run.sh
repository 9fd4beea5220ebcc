#!/usr/bin/env bash
# Planted faults (check f). For each row of LIST: copy the source tree,
# apply the patch to the copy (never to the product), rebuild (once per
# patch), run the main job on the row's netlist class, and require that the
# named check fails on the named entry with a value outside its tolerance
# -- in the faulty run -- while the same verdict passes in the clean run.
# The clean run is read from `$CLEAN_OUT/build/<pad>/<corner>/<class>/`
# when CLEAN_OUT is set (the Makefile passes CI's sample, build/ci), from
# this tree's own build/ otherwise. A crash, a simulator error or a missing
# verdict is not a catch: the fault test fails. The copies share this
# tree's ngspice work folder, so decks the patch does not change are
# reused.
#
# The optional fifth column gives the pins the faulty run measures
# (`napin run --pin`): a comma-separated list, or `sample`, the pins the
# clean run measured (its results.json; no --pin when it measured every
# pin). When the clean run measured a sample of the pins (CI's extracted
# class), the faulty run must measure no pin outside it: a row with no
# fifth column, or naming a pin the clean run did not measure, fails
# without being run. FAULT_DRY_RUN=1 resolves every row (clean verdicts,
# pins) and prints the faulty run's command without building or running
# anything; it always exits 1 (nothing was run, so nothing passed).
#
# The list is read and checked whole before anything is built or run: a
# missing or unreadable list, a list with no row, a malformed row (other
# than 4 or 5 `|`-separated fields, an empty field, a class other than
# plain or extracted, a patch name that is not a `.patch` file beside the
# list), a patch file that does not exist, one whose first lines do not
# say it is a deliberate test bug, and one that does not apply to this
# tree are each an error, and the script exits 1 without running a fault.
# FAULT_LIST names another list (default tests/faults/LIST); its patches
# are read from the list's own folder.
set -uo pipefail
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
PAD=${PAD:-sky130_fd_io__top_gpiov2}
CORNER=${CORNER:-tt_tt_025C_1v80_3v30}
LIST=${FAULT_LIST:-$ROOT/tests/faults/LIST}
trim() { local s=$1; s=${s#"${s%%[![:space:]]*}"}; s=${s%"${s##*[![:space:]]}"}; printf '%s' "$s"; }

# --- the list, checked whole before any fault is run
if [ ! -f "$LIST" ] || [ ! -r "$LIST" ]; then
  echo "faults: list $LIST is missing or unreadable: no fault can be run"; echo "faults: 0 passed, 1 failed"; exit 1
fi
PATCH_DIR=$(cd "$(dirname "$LIST")" && pwd)
bad=0; rows=0; n=0
while IFS= read -r -u 3 line || [ -n "$line" ]; do
  n=$((n+1))
  t=$(trim "$line")
  case "$t" in ''|\#*) continue;; esac
  rows=$((rows+1))
  bars=${t//[^|]/}
  if [ "${#bars}" -lt 3 ] || [ "${#bars}" -gt 4 ]; then
    echo "faults: $LIST line $n: $((${#bars}+1)) fields, a row has 4 or 5 (patch | class | check | entry [| pins]): $t"; bad=$((bad+1)); continue
  fi
  IFS='|' read -r patch class check entry pins <<< "$t"
  patch=$(trim "$patch"); class=$(trim "$class"); check=$(trim "$check"); entry=$(trim "$entry"); pins=$(trim "${pins:-}")
  if [ -z "$patch" ] || [ -z "$class" ] || [ -z "$check" ] || [ -z "$entry" ] || { [ "${#bars}" = 4 ] && [ -z "$pins" ]; }; then
    echo "faults: $LIST line $n: an empty field: $t"; bad=$((bad+1)); continue
  fi
  case "$patch" in */*|*[[:space:]]*|.*) echo "faults: $LIST line $n: patch \`$patch\` is not a file name beside the list"; bad=$((bad+1)); continue;; *.patch) ;; *)
    echo "faults: $LIST line $n: patch \`$patch\` is not a .patch file"; bad=$((bad+1)); continue;; esac
  case "$class" in plain|extracted) ;; *) echo "faults: $LIST line $n: class \`$class\` is not plain or extracted"; bad=$((bad+1)); continue;; esac
  case "$check$entry" in *[[:space:]]*) echo "faults: $LIST line $n: a check or entry with a space: $t"; bad=$((bad+1)); continue;; esac
  case "$pins" in *[[:space:]]*) echo "faults: $LIST line $n: pins \`$pins\` with a space (comma-separated, no spaces, or \`sample\`)"; bad=$((bad+1)); continue;; esac
  case ",$pins," in *,,*) if [ -n "$pins" ]; then echo "faults: $LIST line $n: pins \`$pins\` with an empty name"; bad=$((bad+1)); continue; fi;; esac
  case ",$pins," in *,sample,*) if [ "$pins" != sample ]; then echo "faults: $LIST line $n: \`sample\` stands alone in the pins column: $pins"; bad=$((bad+1)); continue; fi;; esac
  pf="$PATCH_DIR/$patch"
  if [ ! -f "$pf" ]; then
    echo "faults: $LIST line $n: patch file $pf does not exist"; bad=$((bad+1)); continue
  fi
  if ! head -3 "$pf" | grep -qi 'deliberate test bug'; then
    echo "faults: $LIST line $n: $pf does not say in its first lines that it is a deliberate test bug"; bad=$((bad+1)); continue
  fi
  if ! err=$(cd "$ROOT" && git apply --check --whitespace=nowarn "$pf" 2>&1); then
    echo "faults: $LIST line $n: $pf does not apply to $ROOT: $(echo "$err" | head -3 | tr '\n' ' ')"; bad=$((bad+1)); continue
  fi
done 3< "$LIST"
if [ "$rows" = 0 ]; then
  echo "faults: list $LIST holds no row: no fault can be run"; bad=$((bad+1))
fi
if [ "$bad" != 0 ]; then
  echo "faults: 0 passed, $bad failed (the list is checked whole before any fault runs; none was run)"; exit 1
fi

# the clean run's build folder: CLEAN_OUT's (a path relative to the folder
# the script is started in), or this tree's
if [ -n "${CLEAN_OUT:-}" ]; then
  CLEAN_BUILD="$(realpath -m -- "$CLEAN_OUT")/build"
else
  CLEAN_BUILD="$ROOT/build"
fi
DRY=${FAULT_DRY_RUN:-}
if [ -n "$DRY" ]; then
  FAULT_ROOT=${FAULT_ROOT:-/nonexistent-napin-fault-dry-run}
else
  FAULT_ROOT=${FAULT_ROOT:-$(mktemp -d /tmp/napin-faults.XXXXXX)}
fi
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
clean_pins() { # results.json -> "whole", or "sample" then each pin it measured, one a line
  python3 - "$1" <<'PY'
import json,sys
r=json.load(open(sys.argv[1]))
if not r.get("pins_not_measured"):
    print("whole"); sys.exit(0)
pins=[c["pin"] for c in r["caps"]]
if not pins: sys.exit(3)
print("sample")
for p in pins: print(p)
PY
}
resolved=0
while IFS='|' read -r -u 3 patch class check entry pins || [ -n "$patch" ]; do
  case "$(trim "$patch")" in ''|\#*) continue;; esac
  patch=$(trim "$patch"); class=$(trim "$class"); check=$(trim "$check"); entry=$(trim "$entry")
  pins=$(trim "${pins:-}")
  name=${patch%.patch}
  copy="$FAULT_ROOT/$name"
  export CARGO_TARGET_DIR=${FAULT_TARGET:-$FAULT_ROOT/target}
  CLEAN_DIR="$CLEAN_BUILD/$PAD/$CORNER/$class"
  CLEAN="$CLEAN_DIR/verdicts.json"
  if [ ! -f "$CLEAN" ]; then
    echo "faults: $patch ($class): clean run's verdicts missing ($CLEAN): run 'make run' (or, with CLEAN_OUT, 'make ci-sample') first"; fail=$((fail+1)); continue
  fi
  # the pins the clean run measured: the faulty run measures no other
  if ! mapfile -t measured < <(clean_pins "$CLEAN_DIR/results.json" 2>/dev/null) || [ "${#measured[@]}" = 0 ]; then
    echo "faults: $patch ($class): the clean run's results ($CLEAN_DIR/results.json) are missing or unreadable: which pins it measured is not known"; fail=$((fail+1)); continue
  fi
  # the optional fifth column: the only pins whose capacitance the faulty
  # run measures (`napin run --pin`): a list, or `sample` (the clean run's)
  pin_list=()
  if [ "$pins" = sample ]; then
    [ "${measured[0]}" = sample ] && pin_list=("${measured[@]:1}")
  elif [ -n "$pins" ]; then
    IFS=',' read -r -a pin_list <<< "$pins"
  fi
  if [ "${measured[0]}" = sample ]; then
    if [ "${#pin_list[@]}" = 0 ]; then
      echo "faults: $patch ($class): the clean run measured a sample of the pins (${measured[*]:1}) and this row names none: the faulty run would measure pins the clean run did not; give \`sample\` or some of those pins"; fail=$((fail+1)); continue
    fi
    outside=()
    for p in "${pin_list[@]}"; do
      found=""; for m in "${measured[@]:1}"; do [ "$m" = "$p" ] && found=1; done
      [ -z "$found" ] && outside+=("$p")
    done
    if [ "${#outside[@]}" != 0 ]; then
      echo "faults: $patch ($class): pins ${outside[*]} are not in the clean run's sample (${measured[*]:1})"; fail=$((fail+1)); continue
    fi
  fi
  pin_args=(); for p in "${pin_list[@]}"; do pin_args+=(--pin "$p"); done
  # a clean run that measured no arc (`napin run --caps-only`): so does the
  # faulty one (a row whose entry is an arc's then finds no clean verdict)
  if python3 -c 'import json,sys; sys.exit(0 if json.load(open(sys.argv[1])).get("arcs_measured", True) is False else 1)' "$CLEAN_DIR/results.json" 2>/dev/null; then
    pin_args+=(--caps-only)
  fi
  if [ -n "$DRY" ]; then
    echo "faults: $patch ($class): clean verdicts $CLEAN; would run: napin-fault run --pad $PAD --corner $CORNER --class $class${pin_args[*]:+ ${pin_args[*]}}"
    resolved=$((resolved+1)); continue
  fi
  if [ ! -f "$copy/.napin-fault-built" ]; then
    rm -rf "$copy"; mkdir -p "$copy"
    (cd "$ROOT" && git ls-files -z --cached --others --exclude-standard | xargs -0 -I{} cp --parents {} "$copy/")
    if ! (cd "$copy" && git apply --whitespace=nowarn "$PATCH_DIR/$patch"); then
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
done 3< "$LIST"
if [ -n "$DRY" ]; then
  echo "faults: FAULT_DRY_RUN is set: $resolved rows resolved, $fail refused, none built or run; 0 passed"; exit 1
fi
echo "faults: $pass passed, $fail failed"
[ "$fail" = 0 ]
