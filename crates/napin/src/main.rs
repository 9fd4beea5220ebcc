fn main() {
    std::process::exit(napin::cli::main());
}
