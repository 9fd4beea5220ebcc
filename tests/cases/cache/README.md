Inputs of the cache tests (crates/napin/tests/cache_*.rs). The tests copy
`tree/` into a temporary folder and fill `@TREE@` in the decks with its
absolute path, so no test edits these files.

- `rc.sp`: an RC step; `.include`s `tree/a.spice`, which includes
  `b.spice` (relative to its own folder), which sets `rval`; `cval` is set
  in the deck. `tdr` is the 50 % to 50 % delay, about 0.69 R C.
- `rc_lib.sp`: the same circuit taking `cval` from section `rc_fast` of
  `tree/lib/models.lib` (`.lib <file> <section>`), whose section includes
  `fast.spice`; section `rc_slow` includes `slow.spice`.
- `rc_fails.sp`: a deck whose measurement ngspice cannot make.
