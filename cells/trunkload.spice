* ----------------------------------------------------------------------------------------
* trunkload: pre-layout wire capacitance of the control's trunks across one column slot
* ----------------------------------------------------------------------------------------
* SAE, WEN and PCHB run from the control across all sixteen columns on metal2 (review D4).
* Each slot's share is the width of the leaf the trunk crosses, at the wire loads' own
* 0.13 fF/um of metal2 (cells/wireload.spice); the drawn leaves allow no shorter trunk.
* One instance stands beside each of the sixteen column slots: the drawn column 15 carries
* its own segment in its extraction, and its instance stands for the run from the control
* to the first column.  Sixteen slots give SAE 28.6 fF, WEN 23.1 fF and PCHB 8.1 fF.
.subckt trunkload SAE WEN PCHB VSS
* sense amplifier, 13.75 um wide: 13.75 x 0.13
CSAE SAE VSS 1.79f
* write driver, 11.10 um wide: 11.10 x 0.13
CWEN WEN VSS 1.44f
* precharge, 3.90 um wide: 3.90 x 0.13
CPCHB PCHB VSS 0.51f
.ends trunkload
