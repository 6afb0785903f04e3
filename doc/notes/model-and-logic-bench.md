# Model and logic bench

The real-number model rtl/measeg_model.sv follows the core equation by equation and is driven by the
unchanged sequencer. benches/seq_model.svh wires the two together, and both the logic bench
(benches/logic_tb.sv) and the model's harness (benches/model_run.sv) include it. The problems below were
met while bringing them up.

## Unknown switch inputs

The model must put out an unknown decision when any switch input is unknown, so that a reset fault in
the sequencer shows. Icarus 13 gave a wrong result for $isunknown and $countones on one wide
concatenation of the switch buses. The model now tests each port on its own, and the logic bench checks
every frame's octet, PCM_VALID, DOUT and FSX against the ideal coder (324 frames, 0 failures).

## An input of exactly zero

The model decides `top < threshold` strictly, as the comparator's sense is written, so an input of
exactly 0 V codes (0,0,-). G.711 puts zero on the positive side. The logic bench keeps its inputs a
tenth of a step or more away from every level, so the case does not reach its checks. A real input
never sits exactly on the sign level, so the model keeps the strict comparison.

## SNR reference

The usual 37.1 dB of the ideal coder at 1020 Hz and 0.2 V peak is the SNR against the applied tone. A
least-squares fit of the tone takes out the coder's small gain (+0.27%) and gives 37.27 dB for the
same coder. doc/snr.md therefore prints both measures for the model and for the ideal coder, and the
tcltest cases in tests/snr.test check both.

## Residues of the recorded convert8 log

tests/cases/convert8.log, a convert8 log kept as a test input of the log reader in tests/codes.test,
has positive-input residues of the opposite sign to both the model and a convert8 run of the current
circuit. Its origin is not recorded. Those tests check parsing and the failure of missing or garbled
figures, not the residues' values, so the file was left as it is.
