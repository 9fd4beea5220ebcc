//! ngspice 45 on the flat netlist of sky130_fd_io__top_gpiov2 that napin
//! writes, against ngspice's own expansion of the kit's hierarchical
//! netlist: `.op` with the pad's supplies and its inputs tied, tt models.
//! Run folders: $NAPIN_NETLIST_RUNS if set, else cargo's test tmp folder.
use napin::netlist::*;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

const TOP: &str = "sky130_fd_io__top_gpiov2";

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()))
}

fn run_root() -> PathBuf {
    match std::env::var("NAPIN_NETLIST_RUNS") {
        Ok(p) => PathBuf::from(p),
        Err(_) => PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("netlist_ngspice"),
    }
}

fn write(p: &Path, t: &str) {
    std::fs::create_dir_all(p.parent().expect("parent")).expect("mkdir");
    std::fs::write(p, t).unwrap_or_else(|e| panic!("{}: {e}", p.display()));
}

/// The lines between `.lib tt` and `.endl tt`, each `.include` made absolute.
fn models_tt() -> String {
    let dir = pdk().join("sky130A/libs.tech/combined");
    let lib = std::fs::read_to_string(dir.join("sky130.lib.spice")).expect("combined/sky130.lib.spice");
    let mut out = String::from("* .lib tt of combined/sky130.lib.spice, includes made absolute\n");
    let mut on = false;
    let mut n_inc = 0;
    for l in lib.lines() {
        let t = l.trim();
        if t.eq_ignore_ascii_case(".lib tt") {
            on = true;
        } else if t.eq_ignore_ascii_case(".endl tt") {
            assert!(on);
            assert!(n_inc > 0, "no .include in section tt");
            return out;
        } else if on {
            if let Some(rest) = t.strip_prefix(".include") {
                out.push_str(&format!(".include {}\n", dir.join(rest.trim().trim_matches('"')).display()));
                n_inc += 1;
            } else {
                out.push_str(l);
                out.push('\n');
            }
        }
    }
    panic!("no .lib tt ... .endl tt section");
}

/// Copies of the subckts that hold a substituted device, written from the
/// parsed kit with the replacement model, for inclusion before the kit.
fn overrides(nl: &Netlist, flat: &Flat, subs: &[Substitution]) -> String {
    let parents: BTreeSet<&str> = flat
        .substitutions
        .iter()
        .map(|s| flat.devices.iter().find(|d| d.path == s.instance_path).expect("device").parent.as_str())
        .collect();
    assert!(!parents.is_empty());
    let mut out = String::from("* kit subckts holding a substituted device, replacement applied\n");
    for p in parents {
        let s = nl.subckt(p).expect("parent subckt");
        out.push_str(&format!(".subckt {} {}\n", s.name, s.pins.join(" ")));
        for i in &s.instances {
            let num = |k: &str| i.param(k).and_then(spice_number);
            let mut reference = i.reference.clone();
            if let (Some(w), Some(l)) = (num("w"), num("l")) {
                if let Some(r) = subs.iter().find(|r| r.matches(&reference, w, l)) {
                    reference = r.replacement.clone();
                }
            }
            let params: Vec<String> = i.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
            out.push_str(&format!("{} {} {} {}\n", i.name, i.nodes.join(" "), reference, params.join(" ")));
        }
        out.push_str(&format!(".ends {}\n", s.name));
    }
    out
}

const SUPPLIES: [(&str, f64); 10] = [
    ("VDDIO", 3.3),
    ("VDDIO_Q", 3.3),
    ("VDDA", 3.3),
    ("VSWITCH", 3.3),
    ("VCCD", 1.8),
    ("VCCHIB", 1.8),
    ("VSSA", 0.0),
    ("VSSD", 0.0),
    ("VSSIO", 0.0),
    ("VSSIO_Q", 0.0),
];
/// Enabled, output buffer on in strong mode (DM=110), OUT low.
const INPUTS: [(&str, f64); 19] = [
    ("ENABLE_H", 3.3),
    ("HLD_H_N", 3.3),
    ("ENABLE_INP_H", 0.0),
    ("ENABLE_VDDA_H", 3.3),
    ("ENABLE_VDDIO", 1.8),
    ("ENABLE_VSWITCH_H", 0.0),
    ("HLD_OVR", 0.0),
    ("INP_DIS", 0.0),
    ("IB_MODE_SEL", 0.0),
    ("VTRIP_SEL", 0.0),
    ("ANALOG_EN", 0.0),
    ("ANALOG_POL", 0.0),
    ("ANALOG_SEL", 0.0),
    ("DM[2]", 1.8),
    ("DM[1]", 1.8),
    ("DM[0]", 0.0),
    ("SLOW", 0.0),
    ("OE_N", 0.0),
    ("OUT", 0.0),
];

fn node(p: &str) -> String {
    p.replace(['[', ']'], "")
}

fn deck(title: &str, includes: &[PathBuf], pins: &[String]) -> String {
    let mut d = format!("* {title}\n");
    for i in includes {
        d.push_str(&format!(".include {}\n", i.display()));
    }
    d.push_str(".temp 25\n");
    for (p, v) in SUPPLIES.iter().chain(INPUTS.iter()) {
        d.push_str(&format!("V{} {} 0 {v}\n", node(p), node(p)));
    }
    let nodes: Vec<String> = pins.iter().map(|p| node(p)).collect();
    d.push_str(&format!("Xpad {} {TOP}\n", nodes.join(" ")));
    d.push_str(".control\nset filetype=ascii\nop\nprint all > op.txt\nrusage all\nlisting e\n.endc\n.end\n");
    d
}

struct Run {
    ok: bool,
    stdout: String,
    stderr: String,
    dir: PathBuf,
}

fn ngspice(dir: &Path, deck_text: &str) -> Run {
    write(&dir.join("deck.sp"), deck_text);
    write(&dir.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n");
    let _ = std::fs::remove_file(dir.join("op.txt"));
    let out = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .unwrap_or_else(|e| panic!("cannot run ngspice: {e}"));
    let stdout = String::from_utf8_lossy(&out.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&out.stderr).into_owned();
    write(&dir.join("stdout.log"), &stdout);
    write(&dir.join("stderr.log"), &stderr);
    Run { ok: out.status.success(), stdout, stderr, dir: dir.to_path_buf() }
}

/// `print all` output: vector name -> value.
fn op_values(r: &Run) -> BTreeMap<String, f64> {
    let p = r.dir.join("op.txt");
    let t = std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()));
    let mut m = BTreeMap::new();
    for (n, l) in t.lines().enumerate() {
        let (k, v) = l.split_once('=').unwrap_or_else(|| panic!("{}:{}: unparsed `{l}`", p.display(), n + 1));
        let v: f64 = v
            .split_whitespace()
            .next()
            .and_then(|x| x.parse().ok())
            .unwrap_or_else(|| panic!("{}:{}: `{l}`", p.display(), n + 1));
        m.insert(k.trim().to_string(), v);
    }
    m
}

/// Element names of the expanded circuit (`listing e`) starting with `letter.`.
fn elements(r: &Run, letter: char) -> Vec<String> {
    let pre = format!("{letter}.");
    let mut v: Vec<String> = r
        .stdout
        .lines()
        .filter_map(|l| {
            let (num, rest) = l.split_once(" : ")?;
            num.trim().parse::<usize>().ok()?;
            let name = rest.split_whitespace().next()?;
            name.starts_with(&pre).then(|| name.to_string())
        })
        .collect();
    v.sort();
    v
}

fn assert_clean(r: &Run) {
    assert!(r.ok, "ngspice failed in {}: {}", r.dir.display(), r.stderr);
    for l in r.stdout.lines().chain(r.stderr.lines()) {
        let low = l.to_ascii_lowercase();
        assert!(!low.starts_with("error") && !low.contains("simulation interrupted"), "{}: {l}", r.dir.display());
        assert!(!low.contains("transient op started"), "{}: .op fell back to a transient op", r.dir.display());
    }
}

#[test]
fn flat_netlist_matches_ngspice_expansion_of_the_kit() {
    let root = run_root();
    let kit = pdk().join("sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice");
    let subs_path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../config/substitutions.toml");
    let subs = load_substitutions(&subs_path).expect("table loads");
    let nl = parse_file(&kit).expect("kit parses");
    let flat = flatten(&nl, TOP, &subs).expect("flattens");

    let models = root.join("models_tt.spice");
    write(&models, &models_tt());
    let flat_file = root.join(format!("{TOP}.flat.spice"));
    write(&flat_file, &write_flat_subckt(&flat));
    let over = root.join("overrides.spice");
    write(&over, &overrides(&nl, &flat, &subs));

    // The kit as shipped: ngspice stops on the ESD nfet outside its model's bins.
    let raw = ngspice(
        &root.join("op_kit_as_shipped"),
        &deck("kit, no substitution", &[models.clone(), kit.clone()], &flat.pins),
    );
    assert!(!raw.ok, "the kit without substitution was expected to fail");
    assert!(
        raw.stderr.contains("could not find a valid modelname")
            || raw.stdout.contains("could not find a valid modelname")
    );

    let f = ngspice(&root.join("op_flat"), &deck("napin flat", &[models.clone(), flat_file], &flat.pins));
    assert_clean(&f);
    let h = ngspice(&root.join("op_kit"), &deck("kit with overrides", &[models, over, kit], &flat.pins));
    assert_clean(&h);

    // same devices: MOSFET names are identical; napin writes a nested R line
    // as `R.<path>`, which ngspice expands to `r.xpad.r.<path>`
    let (fm, hm) = (elements(&f, 'm'), elements(&h, 'm'));
    assert_eq!(fm.len(), flat.count(DeviceKind::Nmos) + flat.count(DeviceKind::Pmos));
    assert_eq!(fm.len(), 1009);
    assert_eq!(fm, hm);
    let fr: Vec<String> = elements(&f, 'r').iter().map(|n| n.replacen("r.xpad.r.", "r.xpad.", 1)).collect();
    let mut fr = fr;
    fr.sort();
    let hr = elements(&h, 'r');
    assert_eq!(fr.len(), 249);
    assert_eq!(fr, hr);

    // same operating point, node for node
    let (fo, ho) = (op_values(&f), op_values(&h));
    assert!(fo.len() > 3000, "{} vectors", fo.len());
    assert_eq!(fo.keys().collect::<Vec<_>>(), ho.keys().collect::<Vec<_>>());
    for (k, a) in &fo {
        let b = ho[k];
        assert!((a - b).abs() <= 1e-9 + 1e-6 * b.abs(), "{k}: flat {a} kit {b}");
    }
    // the pad drives low with OUT low and the buffer enabled
    assert!(fo["pad"].abs() < 0.01, "PAD = {}", fo["pad"]);
    assert!((fo["tie_hi_esd"] - 3.3).abs() < 0.01);
}
