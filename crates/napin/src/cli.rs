//! Command line.
pub fn main() -> i32 {
    eprintln!("napin: not yet");
    2
}
