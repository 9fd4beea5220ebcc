//! The cache key over the kit's tt model tree: every file of the tree is in
//! the key, the tree is read once per Runner, and the time both take is
//! printed (run with --nocapture; the figures are in the comment on
//! `napin::cache::FileHasher`). Needs the kit ($PDK_ROOT, sky130A).
use napin::runner::{Job, Runner};

#[test]
fn tt_tree_is_hashed_once_per_runner() {
    let work = std::env::temp_dir().join(format!("napin-cache-kit-{}", std::process::id()));
    std::fs::remove_dir_all(&work).ok();
    let models = napin::models::one_section_copy(&napin::models::combined_lib().unwrap(), "tt", &work).unwrap();
    let runner = Runner::with_ngspice(&work, 1, "ngspice").unwrap();
    let job = |i: usize| Job {
        name: format!("d{i}"),
        deck: format!("* deck {i}\n.include \"{}\"\nR1 a 0 {}k\n.end\n", models.display(), i + 1),
        meas: vec![],
        init: String::new(),
    };
    let dir = runner.run_dir(0);
    let t0 = std::time::Instant::now();
    let k0 = runner.deck_key(&job(0), &dir).unwrap();
    let cold = t0.elapsed().as_secs_f64();
    let reads = runner.hasher().reads();
    let bytes: u64 = k0.input.files.iter().map(|f| std::fs::metadata(&f.path).unwrap().len()).sum();
    let t1 = std::time::Instant::now();
    let n = 60;
    for i in 1..=n {
        let k = runner.deck_key(&job(i), &dir).unwrap();
        assert_eq!(k.input.files, k0.input.files);
    }
    let warm = t1.elapsed().as_secs_f64() / n as f64;
    // the same decks without the memo: a new hasher for each
    let t2 = std::time::Instant::now();
    for i in 1..=n {
        let files = napin::cache::FileHasher::new().closure(&job(i).deck, &dir).unwrap();
        assert_eq!(files, k0.input.files);
    }
    let fresh = t2.elapsed().as_secs_f64();
    eprintln!(
        "tt tree: {} files, {:.1} MB; first deck {:.0} ms, each later deck {:.2} ms; {n} decks without the memo {:.2} s",
        k0.input.files.len(),
        bytes as f64 / 1e6,
        cold * 1e3,
        warm * 1e3,
        fresh
    );
    assert_eq!(runner.hasher().reads(), reads, "later decks read no file again");
    assert_eq!(reads, k0.input.files.len());
    // the section copy, the files it includes and the ones those include
    assert!(k0.input.files.len() > 100, "{}", k0.input.files.len());
    let has = |s: &str| k0.input.files.iter().any(|f| f.path.ends_with(s));
    assert!(has("models/tt.spice"));
    assert!(has("parameters_fet_tt.spice"));
    assert!(has("sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"), "two include levels below the section copy");
    assert!(!has("parameters_fet_ss.spice"));
    std::fs::remove_dir_all(&work).ok();
}
