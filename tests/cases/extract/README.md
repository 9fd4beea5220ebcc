Test inputs for the Magic extraction stage (`crates/napin/src/extract.rs`),
used by `crates/napin/tests/extract_magic.rs`. Written for napin's tests,
not taken from the kit.

- `garbled.ext`: an .ext file in Magic's format with made-up nodes `A` and
  `B`. Lines 1-12 are valid (one `device msubckt` line); line 13 is a
  `device` line cut short: its last terminal has a node and no length or
  attributes. napin's reader stops at line 13; Magic 8.3.629's ext2spice
  reports `line 13: Incomplete terminal description for device`.
- `fake_magic_exit1.sh`: a stand-in for a failing `magic` (exits 1).
- `fake_magic_cannot_read.sh`: a stand-in for a `magic` that prints
  `Cannot read extract file ...` and exits 0.
- `fake_magic_feedback_mismatch.sh`: a stand-in for a `magic` whose phase-1
  run reports a feedback count of 2 and saves a feedback file with one entry.
