# Extraction adds 4.6 % to every MIM

Magic's extraction of the drawn pair puts a wiring capacitor between each
MIM's top plate and its own bottom plate, beside the kit's device. For one
8.79 um unit it is 7.4 fF, 4.6 % of the unit's 160 fF. In a test cell it grew
with the plate's area (2.1, 7.4, 27.9 and 59.7 fF at sides of 4.4, 8.79, 17.58
and 26 um) and fell to 4.4 and 2.5 fF when the generator's contact coverage
(ccov) was cut from 100 to 50 and 20 %. This fits Magic counting the metal-4
plate over the capm as metal 4 over metal 3 (84 aF/um2), although the capm
between them sits at the top plate's own potential.

Only the reference node carries MIMs, so the extracted pair is out of
balance. At code 15 the excess on the reference side is about 180 fF (65 fF
of it on the base), some 4 % of the load. At each corner's 4.0 pF code the
balance ratio reads 96.4 to 96.9 % on the extracted pair against 99.87 to
99.94 % on the schematic, and the supply change rises from 0.0014 to 0.028 %
to 0.125 to 0.147 %, which still meets the 0.75 % limit.

Nothing in the layout hides this term. The reading takes its terms from the
kit's model of the drawn MIMs, so a conversion simulated on this extraction
would show the same excess as a gain error of about 4.6 % of the array and
base terms.

The other kit on this machine, ihp-sg13g2, met a fault of the same kind in
its Magic set-up. The IHP Open PDK issue "Extraction(cmim): double
capacitance count for top-plate capacitor" reports an extra capacitor of
about the MIM's own value on its top plate, and the fix, "Corrects the MiM
cap layers for parasitic extraction", says that the MIM layer sat on the
plane of a metal and so carried that metal's parasitics onto the top
plate's node; it gives the MIM layer a plane of its own. sky130A's Magic
technology file here already gives capm its own plane (cap1, between metal3
and metal4), but its extraction section, as read, has metal4 over metal3 at
84.03 aF/um2 and no rule that names capm between them, which is the figure
found above. The row stays open as a tool item (riccap_extracted_pair in
signoff/pending), with ring_pair_psrr on the extracted pair standing in.
