# TEST reading 3.9 % low

The first TEST-mode conversion at the typical corner read 3843 fF for the
3999.8 fF test capacitor (code 14, count 44). The replica branches sat on the
sensor pin only, which pair A disconnects in TEST mode, so the reference
carried about 150 fF of switch and plate parasitics that the test path lacked.

The test capacitor's node now carries a replica of its own, so the selected
load pair always sees the same code-dependent and fixed parasitics as the
reference.
