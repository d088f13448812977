Design notes
============

Each entry is a failure met while designing, with its cause and the fix. The
block notes in ``doc/notes/`` give the sizes and the measured figures of each
block in more detail.

Loop and benches
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The operating point of the loop deck with transistor dividers and PFD did not converge (gmin and source stepping failed, "timestep too small" at the initial point).
     - The CML latches, the TSPC counter and the PFD flip-flops have no unique DC state.
     - The loop bench powers the chip up from zero: the supply and every static level ramp in 1 ns, the transient starts with ``uic``, and en rises at 2 ns.
   * - The stand-in VCO started at 6.6 kV in the operating point.
     - Its start-up kick was a current into an integrator node that was active at time zero, when only a 1 TΩ leak held that node.
     - The kick is a small current gated by en, so it is zero in the operating point.
   * - The log checker failed runs that had converged.
     - ngspice prints "singular matrix" during gmin stepping that then succeeds.
     - That warning is no longer taken as a failure; a failed step still shows as an abort or "timestep too small".

Blocks
------

The bias block:

.. include:: notes/bias.md
   :literal:
   :start-after: ## Problems met
   :end-before: ## Open points
