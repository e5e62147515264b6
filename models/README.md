# Liberty samples

These files were written by `padmodels run --pad sg13g2_IOPadOut4mA --pad sg13g2_IOPadOut16mA --pad
sg13g2_IOPadTriOut4mA --pad sg13g2_IOPadInOut30mA --corner typ --corner slow --corner fast` in the run named in
each file's header (`run 2026-12-22 CI sample three-state`). They are the CI sample of this step, and `signoff run
signoff/sg13g2_io.toml` compares them with the files that CI has just written (its `rebuilt` check). Write them
again with the same command and copy `build/lib/CORNER/` here when a change moves a figure.
