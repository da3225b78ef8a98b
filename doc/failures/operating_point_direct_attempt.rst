Direct attempt at the operating point of the weak-cell and model decks
======================================================================

Symptom
  The weak-cell macro deck and the model's front-end and whole-macro decks
  set ``itl1=500``, and ngspice first tries Newton directly for up to 500
  iterations before it steps gmin or the sources. On these decks that attempt
  fails at every corner, and it took about half of the operating point's CPU
  time: 130 to 158 CPU s for the weak-cell deck's operating point at tt, ss,
  ff and sf and 84 to 90 s for the model's macro run at tt, ss, ff and fs.
  On the model's two one-bit decks (read and split) the direct attempt
  converges and costs nothing.

Cause
  From ngspice's zero starting guess, Newton does not converge on a circuit
  full of latches held by ``.ic``, so the attempt runs to its limit. Left out,
  it is not always a saving either: with ``noopiter`` and dynamic gmin
  stepping the weak-cell deck failed dynamic gmin stepping at tt and was still
  in ngspice's true gmin stepping after 379 CPU s, and at ss and ff it had used
  more than the reference's whole operating point (159 and 161 s) when it was
  stopped. With source stepping alone (``noopiter gminsteps=0``) the model's
  macro deck, which runs with KLU, failed source stepping at tt and fell back
  to a transient operating point, as the macro parts did with KLU
  (doc/failures/macro_klu_operating_point.rst), and at ff and sf it was stopped
  after 156 and 44 s without an answer.

Fix
  Each deck takes the setting that gave the reference's initial transient
  solution, within 1 mV on every node with every ``.ic`` held, at the lowest
  cost over the five corners. The weak-cell deck, which runs without KLU, goes
  straight to source stepping (``noopiter gminsteps=0``); every model deck
  skips the direct attempt and keeps dynamic gmin stepping (``noopiter``).
  The weak-cell and model commands fail a run whose log shows the fallback or
  a missed ``.ic``, as the macro command does.

How it was compared
  Each deck was cut to a 4 ps transient after its operating point (its own
  ``.control`` replaced by ``tran 2p 4p`` and a write of every node, the
  ``.options`` line changed in its ``itl1`` term only) and run alone with
  ngspice on one thread, CPU time from ``os.wait4``, on commit bcd4775 with
  the extracted slice from ``build/sim_weak_old_tt``. The corner headers
  carried the kit's MOS corner, temperature and supply, the only kit models
  that the decks use. The weak-cell deck carried each corner's own worst
  points from the lone cell. Every run shared the 8 cores with up to seven
  other simulations, so CPU times scatter by about 10%. The difference is the
  largest over every node voltage of the initial solution (8,338 nodes on the
  weak-cell deck, 8,314 on the model's macro run, 3,134 on the front end and
  1,553 on the one-bit decks); every ``.ic`` node sat exactly at its target in
  every run that finished without a fallback.

  CPU s of the operating point (cut run) and the largest difference from the
  reference in uV, reference first:

  ======  =========  ====================  =====================  ===============================  ===================
  Deck    Corner     itl1=500 (reference)  itl1=50                noopiter                         noopiter gminsteps=0
  ======  =========  ====================  =====================  ===============================  ===================
  weak    tt         138.0                 73.7 / 0               stopped at 379, no answer        47.4 / 0.3
  weak    ss         157.6                 87.7 / 0               stopped at 159                   26.4 / 1.5
  weak    ff         130.1                 63.7 / 0               stopped at 161                   45.4 / 0.4
  weak    sf         146.0                 64.5 / 0.5             67.8 / 0.5                       69.6 / 0.5
  weak    fs         34.8                  34.0 / 0               34.4 / 0                         40.3 / 0
  access  tt         90.2                  44.6 / 0               35.7 / 0                         fell back, 1.2 V off
  access  ss         84.3                  45.4 / 0               32.6 / 0                         23.1 / 1.5
  access  ff         88.7                  46.5 / 0               35.7 / 0                         stopped at 156
  access  sf         34.9                  37.6 / 0               31.5 / 0                         stopped at 44
  access  fs         83.8                  44.0 / 0               34.9 / 0                         21.1 / 27
  front   tt to fs   9.5 to 13.7           5.4 to 9.2 / 0         5.2 to 9.4 / below 0.1           4.0 to 6.7 / 24
  read    tt to fs   1.4 to 2.6            1.5 to 2.6 / 0         1.9 to 2.7 / below 0.1           2.0 to 2.8 / 5.6
  split   tt to fs   2.0 to 2.7            2.4 to 2.7 / 0         2.3 to 2.8 / below 0.1           2.2 to 2.9 / 5.6
  ======  =========  ====================  =====================  ===============================  ===================

  At sf and fs the weak-cell deck ends in source stepping whatever the
  setting, after dynamic gmin stepping fails, so there the four settings cost
  about the same. Which stepping succeeds depends on the deck as well as the
  corner: the old weak-cell deck with only the 0-side cells (commit 086674e,
  run build/sim_weak_old_ss) failed dynamic and then true gmin stepping at
  ss before source stepping found its operating point, in 2,735 iterations
  against 97 for the new deck with source stepping alone. Over the five corners source stepping alone took 229 CPU s
  against 607 for the reference and 324 for ``itl1=50``. On the model's macro
  run ``noopiter`` took 170 s against 382.

Figures with the new settings
  Every figure that the two commands print stayed within its bound at every
  corner. The weak-cell rows are in doc/weak_cells.rst. The model rows, from
  ``signoff sim signoff/passram.toml model`` on commit 46ecefd (runs
  build/sim_model1_tt to build/sim_model1_fs, extracted slice), against the
  CI run of commit 6b64e1a in parentheses:

  ======  ===============  =========================  ========================  ==================
  Corner  model_access,    model_access_agreement, %  model_split_agreement, %  model_offset_sigma,
          ns                                                                    mV
  ======  ===============  =========================  ========================  ==================
  tt      1.012 (1.012)    0.96 (0.96)                2.78 (2.78)               7.96 (7.96)
  ss      1.613 (1.613)    1.28 (1.28)                2.97 (2.97)               7.86 (7.86)
  ff      0.670 (0.670)    0.72 (0.72)                2.36 (2.36)               8.16 (8.16)
  sf      1.273 (1.273)    1.30 (1.30)                3.21 (3.21)               7.66 (7.66)
  fs      1.305 (1.305)    0.95 (0.95)                2.66 (2.66)               8.67 (8.67)
  ======  ===============  =========================  ========================  ==================
