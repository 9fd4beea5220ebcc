Inputs of `crates/napin/tests/faults_list.rs`, written for napin's tests:
lists in the form of `tests/faults/LIST`, each run through
`tests/faults/run.sh` with `FAULT_LIST` naming it. Every one of them must
make the script exit 1 before it builds or runs anything.

- `empty_LIST`: comments and blank lines only, no row.
- `malformed_LIST`: one row with three fields.
- `bad_class_LIST`: one row whose class is `nokit`.
- `missing_patch_LIST`: one row naming `nokit.patch`, which does not exist.
- `no_header_LIST` with `no_header.patch`: a patch whose first lines do not
  say that it is a deliberate test bug.
- `does_not_apply_LIST` with `does_not_apply.patch`: a patch (saying that it
  is a deliberate test bug) whose context lines are in no file of the tree,
  so it cannot be applied.

A missing list is tested with a path that does not exist.
