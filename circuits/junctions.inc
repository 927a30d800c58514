* Junction areas and perimeters of the IP's transistors (Idryx, ASAP7): the one rule that every device line uses.
* SPDX-License-Identifier: Apache-2.0
*
* Every kit transistor of a leaf block carries its source and drain junctions as BSIM-CMG instance parameters,
* written on the line in one form, with K the line's fin count:
*     asej={jn_area(K)} adej={jn_area(K)} psej={jn_perim(K)} pdej={jn_perim(K)}
* Each leaf block includes this file ahead of its subcircuit; a change of the rule is an edit here alone.
* Identical unit devices on the same nets keep identical lines apart from their names.
*
* BSIM-CMG (the kit's bsimcmg.va): ASEJ, ADEJ (m^2) and PSEJ, PDEJ (m) are the whole instance's source and
* drain junction area and perimeter (default 0, so no junction capacitance without them). They are not scaled
* by NFIN or NF. With BULKMOD = 1 (every ASAP7 card) the junction capacitance is CJS*ASEJ + CJSWS*PSEJ (drain
* alike), bias-dependent through PBS and MJS, MJSWS; the cards set none of these, so the model's defaults hold:
* CJS = CJD = 5e-4 F/m^2 (0.5 fF/um^2), CJSWS = CJSWD = 5e-10 F/m (0.5 fF/um), CJSWGS = CJSWGD = 0 (no
* gate-edge sidewall term), PB = 1 V, MJS = 0.5, MJSWS = 0.33. The sidewall term dominates.
*
* Rule, from the ASAP7 PDK Design Rule Manual (PDK release 1p7):
*   fin pitch 27 nm (3.3 FIN Design Rules, FIN.S.1); the ACTIVE height of a K-fin device is K x 27 nm
*     (3.5 ACTIVE Design Rules, ACTIVE.W.1 and ACTIVE.W.2, 27 nm steps; ACTIVE.FIN.EX.1: 10 nm past the
*     7 nm fin on each side of a one-fin device, 27 nm in all);
*   gate pitch 54 nm and gate length 20 nm (3.4 GATE Design Rules, GATE.S.1, GATE.W.1): a source or drain
*     shared between two gates is 34 nm long;
*   end source or drain 25 nm long (3.4, GATE.ACTIVE.EX.2: ACTIVE extends at least 25 nm past the gate; with
*     the next, dummy, gate one pitch on, GATE.ACTIVE.S.4's 9 nm leaves exactly 25 nm).
* Layout counted: each device instance a single finger with an end diffusion on both sides, its own rectangle
*   K x 27 nm high and 25 nm long for the source and for the drain; the perimeter is the whole rectangle's,
*   2 x (K x 27 nm + 25 nm), the gate edge included (the cards give the gate edge no term of its own).
*   A diffusion shared between fingers or units is not used: shared, each device would get half of 34 nm and
*   no perimeter along the shared edges, so the rule is conservative in area and in perimeter.
*   Per fin: 675 nm^2 of area and 54 nm of perimeter, plus 50 nm of perimeter a junction.
* On one 16-fin nmos_slvt, gate, source and bulk at 0 V, ac at 1 GHz (tt card): the drain's capacitance is
*   0.180 fF without the junctions, 0.643 fF with them at 0 V on the drain, 0.599 fF at 0.35 V, 0.568 fF at 0.7 V.
.func jn_area(n) {n*27n*25n}
.func jn_perim(n) {2*(n*27n+25n)}
