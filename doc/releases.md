# Releases

A release is cut from a commit whose CI run gave SIGNOFF PASS for the configurations of that release, with no row of that release or of an earlier one left in signoff/pending. The landing process of this repository does not carry git tags, so each release is recorded here by its commit. To build a release, check out its commit and run `make test` as for any other commit.

| Release | Commit | Contents | CI run that passed |
|---|---|---|---|
| 1 | 97155cf (97155cffe7465f866be1efba06b4dbb49dfc5a61) | the seven layout primitives and their test instances, the load_ratio bench, the guard-ring check and the faults guard_ring_deleted and well_spacing_cut | the CI run of the commit's landing, which ended in 181 s with SIGNOFF PASS for signoff/primitives.toml and signoff/pending free of release1 rows |

Release 2 (the phase shifter with its divider, corrector and swap, and the runs outside CI) and release 3 (views, the Verilog-A model and the datasheet) are not cut yet. Their open rows are the release2 and release3 rows of signoff/pending.
