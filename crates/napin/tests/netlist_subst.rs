//! The declared substitution table.
use napin::netlist::*;
use napin::Error;
use std::path::PathBuf;

fn repo(rel: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..").join(rel)
}

#[test]
fn table_loads() {
    let subs = load_substitutions(&repo("config/substitutions.toml")).expect("loads");
    assert_eq!(subs.len(), 2);
    // the second row: the same ESD nfet as Magic's extraction sizes it
    let e = &subs[1];
    assert_eq!((e.reference.as_str(), e.replacement.as_str(), e.w, e.l), ("sky130_fd_pr__esd_nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5", 5.57, 0.6));
    assert!(e.matches("sky130_fd_pr__esd_nfet_g5v0d10v5", 5.57, 0.6));
    assert!(!e.matches("sky130_fd_pr__esd_nfet_g5v0d10v5", 5.4, 0.6));
    let s = &subs[0];
    assert_eq!(s.reference, "sky130_fd_pr__esd_nfet_g5v0d10v5");
    assert_eq!(s.replacement, "sky130_fd_pr__nfet_g5v0d10v5");
    assert_eq!((s.w, s.l), (5.4, 0.6));
    assert!(s.reason.contains("17.495"));
    assert!(s.matches("SKY130_FD_PR__ESD_NFET_G5V0D10V5", 5.40, 0.60));
    assert!(!s.matches("sky130_fd_pr__esd_nfet_g5v0d10v5", 5.41, 0.6));
    assert!(!s.matches("sky130_fd_pr__esd_nfet_g5v0d10v5", 5.4, 0.5));
    assert!(!s.matches("sky130_fd_pr__nfet_g5v0d10v5", 5.4, 0.6));
}

#[test]
fn garbled_w_fails() {
    for case in ["subst_garbled_w.toml", "subst_bad_toml_w.toml"] {
        let p = repo("tests/cases/netlist").join(case);
        match load_substitutions(&p) {
            Err(Error::Config { path, msg }) => {
                assert_eq!(path, p);
                assert!(msg.contains('w') || msg.contains("line"), "{case}: {msg}");
            }
            other => panic!("{case}: expected a config error, got {other:?}"),
        }
    }
}

#[test]
fn bad_rows_fail() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("netlist_subst");
    std::fs::create_dir_all(&dir).expect("tmp dir");
    let row = |w: &str, extra: &str| {
        format!("[[substitution]]\nreference = \"a\"\nw = {w}\nl = 0.6\nreplacement = \"b\"\nreason = \"r\"\n{extra}")
    };
    let cases = [
        ("negative_w", row("-5.4", "")),
        ("zero_w", row("0.0", "")),
        ("unknown_field", row("5.4", "colour = \"red\"\n")),
        ("repeated", format!("{}{}", row("5.4", ""), row("5.40", ""))),
        ("empty", "# no rows\n".to_string()),
        ("no_reason", "[[substitution]]\nreference = \"a\"\nw = 1.0\nl = 1.0\nreplacement = \"b\"\n".to_string()),
    ];
    for (name, text) in cases {
        let p = dir.join(format!("{name}.toml"));
        std::fs::write(&p, text).expect("write case");
        assert!(matches!(load_substitutions(&p), Err(Error::Config { .. })), "{name} must fail");
    }
    assert!(matches!(load_substitutions(&dir.join("nokit.toml")), Err(Error::Io { .. })));
}
