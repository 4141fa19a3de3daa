# helper wake bench: fll_en sat at 0.38 V (a kit buffer wired backwards)

What failed: the first run of benches/hdiv4/hdiv4_wake.sh at typ reported "fll_en does not rise";
fll_en stayed near 0.38 V for the whole run.

Cause: the deck's sg13g2_buf_2 had its pins in the order (A, X): the kit cells' port order is
output first (X A VDD VSS, as sg13g2_inv_* are Y A VDD VSS), so the source drove the buffer's
output and hdiv4's en pin sat on the buffer's input.

Fix: xenb fll_en enb vdd 0 sg13g2_buf_2 (output first). The run after it gave fb's first edge
9.15 ns after fll_en at typ.
