Initial conditions missed the extracted slice
=============================================

Symptom
  With the slice's layout key in ``signoff/passram.toml``, the access bench at
  tt stopped at once with ``.ic syntax error`` on
  ``v(xmac.xarr.xbit0.xslice.xc0.q)`` (``signoff sim signoff/passram.toml access
  --corner tt``, extracted slice). In the schematic the same name had worked.

Cause
  The extracted slice is one flat subcircuit, in which the schematic's net
  ``xc0/q`` is written ``xc0_q``. signoff rewrites a name written as in the
  schematic (in ``.ic``, ``save`` and ``meas`` lines) where the drawn cell is
  an instance at the top of the deck, as in the slice bench (``x1.xc15.q``),
  but not a path that reaches it through other levels, as in the macro
  (``xmac.xarr.xbit0.xslice.xc0.q``). So every initial condition on a cell of
  column 0 named a net that no longer exists. ngspice stops on that here; an
  older ngspice only warns and goes on, which leaves the cell at its
  metastable point.

Fix
  Every cell net of the whole-macro benches now comes from one table,
  ``passram/nets.py``: column 0 of each bit in the extracted form
  (``xslice.xc15_q``), the schematic columns hierarchical, and the all-schematic
  levels of the weak-cell benches in their own form. ``benches/stimulus.py``
  writes the ``.ic`` files and the probed cell's name (an ngspice variable,
  ``cell_q``) from it, and ``passram/weakcell.py`` takes its cell from it.
  ``tests/test_nets.py`` resolves every such name against the netlists, and
  the post step ``passram.runlog`` fails a run whose log reports an initial
  condition on a missing node.
