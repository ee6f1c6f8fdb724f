# dev: block benches while designing

Each block is first proved on a bench of its own, before it goes into the macro.
A dev configuration here includes the locked limits (kit, corners) and lists
only the cells and benches of one block, so that one designer's runs never
touch another's: `signoff sim dev/NAME.toml BENCH --corner tt` runs in
build/signoff/dev_NAME.sim.BENCH/. These configurations are not sign-off:
only `signoff run signoff/osapa24.toml` is.
