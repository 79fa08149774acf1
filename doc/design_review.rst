.. ------------------------------------------------------------------
.. design_review.rst   cases of the second plan review
.. ------------------------------------------------------------------

==============================
Second review of the plan
==============================

The second review read the plan and the specification and gave five cases. Case 1 concerns the bitcell, which is built, and was checked by a probe simulation. Cases 2 to 5 concern parts that are not built yet, so they were checked by reading the plan only. Every case holds for the plan. The table gives the state of each case and where it is kept.

===  ==============================================  ======================  ===============================================
No.  Case                                            State                   Kept as
===  ==============================================  ======================  ===============================================
1    Weight-zero rows charge Y from RBL              fixed in the cell       own row ``weight_zero_share``, pending
                                                                             row ``euclase:bench:linearity``
2    INL budget omits quantisation and footer drop   not built yet           pending row ``euclase:budget:inl``
3    No standby input, footers never checked         not built yet           pending rows ``euclase:cells:standby`` and
                                                                             ``euclase:bench:standby_wake``
4    No write-and-read pattern test of the column    not built yet           pending row ``euclase:bench:pattern``
5    Half-select row passes without a write          not built yet           pending row ``euclase:bench:half_select``
===  ==============================================  ======================  ===============================================

1 Weight-zero rows and the read stack
=====================================

With the RWL-gated device at RBL and the QB-gated device at the footer, node Y of a cell whose weight was one sits at VSS. After a zero is written over it, an input of one connects Y to RBL, and Y charges from the bitline during the window.

A probe at tt on the schematic with the layout's diffusion areas on M8 and M9 placed one cell on a floating 1.5625 fF bitline (a 25 fF bitline shared by 16 rows), with Q high, QB low, Y starting at VSS and a 2 us RWL pulse. With the old order the bitline fell by 32.6 mV, about 2.1 counts of 15.6 mV, and Y reached 143 mV. With the QB-gated device M9 at RBL and the RWL-gated device M8 at FTRR, Y is tied to the footer whenever RWL is high, and the bitline moved by 2 mV.

The cell now has M9 at RBL and M8 at FTRR. The cell_static testbench prints ``rbl_share_counts``, the move of the floating bitline 2 us after the pulse, and the project's row ``weight_zero_share`` holds it below one count at every corner and in every mismatch sample. On the schematic at tt it reads 0.86 count, and the old order reads 1.34 (tests/test_cell_static.py). After extraction the signoff run of this change read 0.04 to 0.50 count over tt, ss and ff. Most of that is charge injected into Y through the gate of M8 when RWL falls, which every row with input one draws from the bitline whatever its weight. The column must bound that edge, and its linearity bench must take a count of 0 with every input one just after zeros were written over ones.

2 INL budget
============

The plan sized the read stack for a mismatch INL near 0.6 LSB in 40 samples, and allowed a 2 mV footer drop and a code gain of 2 codes per count. At about 3% of cell current per millivolt, the footer drop alone bows the end-point fit by about 0.24 LSB, and quantisation adds up to 0.5 LSB, so the sum passes 1 LSB. The sweep of the initial sizing report gives a cell-current sigma of 8.8% in 40 samples at tt. The budget of every term (mismatch, footer drop, quantisation and read-stack DIBL) must be set before the column layout, with a footer drop of 0.5 mV or less and a gain of 2.5 to 3.5 codes per count as a starting point.

3 Standby
=========

Standby and hold differ only in FTRR and FTRW, and no column input selects between them. The column must have a STANDBY input and a stated wake time, and a column testbench must show that both footers reach VDD in standby, that the weights survive, and that the first count after wake is right.

4 Write-and-read pattern
========================

The linearity testbench writes weights of one only, so a column with two write wordlines swapped passes it. A gated testbench on the extracted column must write a pattern with a unique value in each row and then its complement through the column's ports, and read each row alone through RBL.

5 Half-select without a write
=============================

The half-select row limits only the flips of non-target cells, so a testbench whose target write never happens passes it. The half_select testbench must fail whenever write_errors is above 0, so that the locked row needs no change.
