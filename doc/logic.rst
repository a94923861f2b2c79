Logic
=====

The logic (sequencer, registers, the 1:2 word, PRBS checker and margin scan) is
not built yet. Until it is, the lane takes its band, centring and gain codes from
a VCO tuning run at the same corner. The plan reviews left rules that the logic
must follow, and each one has a case that its self-checking bench must run.

.. list-table::
   :header-rows: 1
   :widths: 40 40

   * - Rule
     - Bench case
   * - ``ref_clk`` is a permanent input. It clocks the sequencer, burst timing and registers at all times, and is the frequency reference only during bring-up.
     - Several sleep and wake bursts after bring-up, checking ``preset`` and ``track`` timing and reading back ``errors``.
   * - During sleep the sequencer re-centres the VCO against ``ref_clk`` with ``preset`` high, so supply and temperature drift after training do not leave the VCO more than 5 MHz off.
     - A burst at another supply and temperature than training, on the model.
   * - The gear count starts from preamble transitions seen in the ``clk_1g`` data, not from ``preset`` falling on the ``ref_clk`` grid, because the preamble may arrive up to 30 UI after that edge.
     - Preamble arrival swept over a whole ``ref_clk`` period, on the model.
   * - The gear count and ``track`` clear asynchronously while ``preset`` is high, and ``gear_delay`` counts the synchroniser's latency, so ``track`` rises 16 to 24 UI into the preamble and never stays high from the last burst.
     - Both synchroniser extremes and two consecutive bursts with the RTL's timing.
   * - The charge pump is off while ``preset`` is high, which the circuit already does, so band search and centring on an idle line see no pump current.
     - Centring with the detector stuck at UP and at DN.
   * - The margin scan stops at the ends of the trim range, never wraps, and sets ``status.scan_clipped``.
     - A data slicer 60 mV off on the fast-corner eye, which must give either the flag or the right height.
