//! ngspice 45 on the flat netlist of sky130_fd_io__top_gpiov2 that napin
//! writes, against ngspice's own expansion of the kit's hierarchical
//! netlist: `.op` with the pad's supplies and its inputs tied, tt models.
//! Run folders: $NAPIN_NETLIST_RUNS if set, else cargo's test tmp folder.
use napin::config::PadConfig;
use napin::netlist::*;
use napin::setup::Setup;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const TOP: &str = "sky130_fd_io__top_gpiov2";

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

/// An `.op` deck: `includes`, then the pad biased as napin's decks bias it
/// (supplies, the arc's mode pins and the static pins from the kit Liberty
/// and the pad's configuration), with OUT held low.
fn deck(title: &str, includes: &[PathBuf], s: &Setup) -> String {
    let mut d = format!("* {title}\n");
    for i in includes {
        d.push_str(&format!(".include {}\n", i.display()));
    }
    d.push_str(&format!(".temp {}\n", s.corner.temperature_c));
    let levels = BTreeMap::from([("OUT".to_string(), 0u8)]);
    d.push_str(&s.bias(&levels, &[]).expect("every input gets a level"));
    d.push_str(&s.instance().expect("instance"));
    d.push_str("\n.control\nset filetype=ascii\nop\nprint all > op.txt\nrusage all\nlisting e\n.endc\n.end\n");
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
    let s = Setup::new(PadConfig::for_pad(TOP).expect("config"), &napin::corner::resolve(TOP, napin::corner::DEFAULT_CORNER).expect("corner"), napin::model::NetlistClass::Plain, &root).expect("setup");
    let (flat, kit, models, flat_file) = (&s.flat, s.kit_netlist.clone(), s.models.clone(), s.flat_netlist.clone());
    let over = napin::reference::overrides(&kit, &s.substitutions_file, &root.join("overrides.spice")).expect("overrides");

    // The kit as shipped: ngspice stops on the ESD nfet outside its model's bins.
    let raw = ngspice(
        &root.join("op_kit_as_shipped"),
        &deck("kit, no substitution", &[models.clone(), kit.clone()], &s),
    );
    assert!(!raw.ok, "the kit without substitution was expected to fail");
    assert!(
        raw.stderr.contains("could not find a valid modelname")
            || raw.stdout.contains("could not find a valid modelname")
    );

    let f = ngspice(&root.join("op_flat"), &deck("napin flat", &[models.clone(), flat_file], &s));
    assert_clean(&f);
    let h = ngspice(&root.join("op_kit"), &deck("kit with overrides", &[models, over, kit], &s));
    assert_clean(&h);

    // same devices: MOSFET names are identical; napin writes a nested R line
    // as `R.<path>`, which ngspice expands to `r.x_pad.r.<path>`
    let (fm, hm) = (elements(&f, 'm'), elements(&h, 'm'));
    assert_eq!(fm.len(), flat.count(DeviceKind::Nmos) + flat.count(DeviceKind::Pmos));
    assert_eq!(fm.len(), 1009);
    assert_eq!(fm, hm);
    let fr: Vec<String> = elements(&f, 'r').iter().map(|n| n.replacen("r.x_pad.r.", "r.x_pad.", 1)).collect();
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
