Design notes
============

Each design failure met on the way, with its cause and the fix. Figures are from
the schematic unless a note says otherwise.

Lane bench
----------

Lane operating point does not converge
  The whole lane's DC operating point failed in gmin and source stepping, and so
  did the transient operating point. The deserialisers' dynamic flops have no DC
  path on their storage nodes with the clocks static, and the latches and the
  ring have no unique operating point. The lane now starts from zero state
  (``uic``). The static analog blocks (front end, bias, CTLE, charge pump, loop
  filter and centring DAC) get their operating point from a deck of their own with
  the same instance names, and that point is loaded as initial conditions, so the
  slow nodes (``vterm``, the DAC's ladder, C1) start settled.

Centring DAC too slow to sweep in time
  The DAC is a high-value R-2R ladder behind a unity-gain amplifier, so it takes
  hundreds of nanoseconds to settle after a code change. The VCO tuning step now
  drives ``ctrl`` from the bench through the DAC's output resistance, takes the
  DAC's transfer from operating points at all 256 codes, and picks the code whose
  output is nearest the voltage that gives 4 GHz.

Payload shorter than the run
  The first bench sent 190 payload bits, so the last sampling instants fell past
  the sent bits and the eye came out closed. The transmitter now sends 210
  payload bits, more than the 200 UI that follow the preamble.

Lane run time
  At a 1-ps print step ngspice also capped its internal step at 1 ps, and the
  sparse solver was the default. With a 2-ps maximum step and KLU the clocking
  runs twice as fast, and the VCO frequency moves by 0.01 % (0.2 MHz at 2.3 GHz).
  The tuning runs and the lane use the same step, so they agree with each other.

Transient run twice
  Under ``ngspice -b`` a deck whose ``.control`` block runs the transient runs it
  again in batch mode when the block ends, so the lane and VCO decks spent half
  their CPU time on a second, unused transient. Every control block now ends in
  ``quit``.
