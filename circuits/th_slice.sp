* th_slice: one of the four interleaved track-and-holds of the lane (ASAP7, 0.7 V).
* SPDX-License-Identifier: Apache-2.0
*
* Ports: inp inn   the CTLE's differential output (common mode 0.45 to 0.55 V, up to +-0.2 V differential)
*        ck ckb    sampling clock from the slice's clk_buf: track while ck = vdd (ckb = 0), hold while ck = 0;
*                  the sample is taken on ck's falling edge
*        outp outn the hold nodes; they drive the seven StrongARMs' PMOS input gates
*        cal       static control: cal = vdd feeds the followers from calp / caln (offset calibration)
*        nbias     gate voltage of bias_gen's nb_th: 16 diode-connected 1-fin nmos_lvt units carrying 80 uA
*        vdd vss
* Extra ports, after the specification's ten (its block list allows ports after them where the design needs
*   them):
*        calp caln the calibration pair from cal_ref (one string shared by the four slices): while cal = vdd
*                  the followers' gates take calp / caln instead of inp / inn, so each comparator is trimmed
*                  with the pair at its own threshold, through the followers, the sampling switch and the
*                  hold node, rather than at a zero input where none of the flash's comparators decides
*                  (the design note "Calibration of each comparator at its own reference")
*
* Topology, per leg (p shown; n is its mirror image):
*   inp -[TG, on while cal = 0]- gp -> NMOS source follower (drain at vdd) -> fp -> NMOS sampling switch (gate ck)
*   -> outp (hold capacitor, half-size dummy switch with gate ckb, seven comparator gates).
*   The follower isolates the CTLE, which all four slices share, from the hold capacitor and from the
*   comparators' kickback, and shifts the common mode down from about 0.50 V to about 0.25 V.
*   Calibration: each follower gate has two TGs, one from the CTLE (gp from inp, gn from inn, on while
*   cal = 0) and one from the pair (gp from calp, gn from caln, on while cal = 1). Both legs are alike, so
*   their series resistance and their off-state capacitance to the other source match in both modes. The
*   pair replaces the first cut's short (the n gate fed from inp while cal = 1), which gave every comparator
*   a zero input with the ladder collapsed, where none of the flash's comparators decides in use, so the
*   codes found there left errors of up to 45 mV at the references (the design note "Calibration of each
*   comparator at its own reference", slice 2 at span code 3, tt). One small inverter makes calb from cal.
*
* Mismatch: the followers and their tails set the slice's held offset and common mode for all seven of its
*   comparators, so each is drawn as ten unit instances of 4 fins in parallel (NFP0..NFP9 and so on), each
*   with its own threshold draw: ten units average as one device of ten times the area does (sigma /
*   sqrt(10)), as a real 40-fin device would match. As one instance each (the first cut) they gave the
*   slices offsets up to about 50 mV and held common modes apart, which the flash's four-input comparators
*   turn into threshold errors at their references (the design-failure note "The lane with mismatch: a
*   data slicer's threshold away from the one its trim was found for"); as units, slice 2's mean
*   comparator offset at the offset bench's seed fell from -49 to -19 mV (an exploratory bisection at tt,
*   schematic). Sizes are unchanged.
* Sizes and why:
*   Follower NF*: nmos_slvt nfin=80 (ten 8-fin units) at 200 uA, 2.5 uA a fin. The held common mode must sit
*     in the band 0.15 to 0.30 V for the PMOS-input StrongARMs and the ladder, and high enough that the lowest
*     held leg keeps the tail in saturation at the full PAM4 swing. The first cut's 40 fins at 5 uA a fin
*     needed about 0.27 V of gate-source voltage (0.23 V at tt); with the CTLE linear (its outer levels no
*     longer compressed, the ctle cell's header) the held legs swing about +-0.13 V at ss, and the first
*     cut's lowest leg fell to about 0.09 V, at its tail's saturation voltage (gain 0.905 at ss in the
*     front-end transients below, a cubic term of -0.45 /V^2 of the held value against the tracked). At
*     half the current density the follower needs about 0.03 V less and its tail has more room: the th
*     bench's held common mode is 0.269 / 0.269 / 0.277 V at tt / ss / ff at its fixed 0.50 V input (the
*     lane's input common mode is 0.7157*vdd, 0.476 V at ss); the front-end transients (143 symbols of PAM4
*     PRBS7, the long channel, rx_afe and four clocked slices, nominal devices, schematic) put the lowest
*     held leg at 112 / 103 / 150 mV and the held value's gain against the tracked one at 0.956 / 0.93 /
*     0.95 with a cubic term of -0.1 / -0.2 / -0.2 /V^2 (the first cut: 0.935 / 0.905 / 0.95, -0.2 / -0.5
*     / -0.15). The follower's 1/gm (about 0.2 kOhm) is part of the track bandwidth; its gain is about 0.95.
*   Tail NT*: nmos_lvt nfin=80 (ten 8-fin units) at l=20n, mirrored from nbias (bias_gen's 32 one-fin
*     diode units at 80 uA, so 2.5 uA a fin): 200 uA a leg, about 0.39 mA and 0.28 mW for the slice at tt
*     (the th bench's th_supply_ua 393.8). Its drain sits at the follower output: its saturation voltage
*     falls with the current density (no bench prints it; the lowest held legs and the cubic terms above are
*     what was measured).
*   Sampling switch NS*: nmos_slvt nfin=24. At about 0.25 V on both sides and 0.7 V on the gate it has about
*     0.27 kOhm on (the first cut's 0.4 kOhm at 16 fins, scaled); with the follower's 1/gm it and the hold node (10
*     fF capacitor, the seven comparators'
*     gates, the route) set the track pole. The specification's doubled wire loads are the case that sizes
*     it: at 0.3 fF a net the first cut's 16 fins with a 12 fF capacitor kept 7.0 GHz at ss (8.2 GHz at
*     0.15 fF), under the 8 GHz aim for the 4 GHz Nyquist frequency. Explored at ss with 0.3 fF (th bench,
*     `--at cwire=3e-16`, schematic): 20 / 24 / 28 fins with 12 fF gave 7.7 / 8.2 / 8.5 GHz, the switch's
*     own junctions and the follower's 1/gm taking an ever larger share; 24 fins with 10 fF gave 8.9 GHz
*     (28 fins: 9.3 GHz, for 17 % more clock load). Chosen: 24 fins and 10 fF. The th bench now prints the
*     bandwidth at the run's wire load and at twice it (th_bw_ghz, th_bw_2x_ghz; `signoff sim
*     signoff/idryx.toml th --corner C`, schematic): 15.5 / 13.4 GHz at tt, 10.8 / 9.4 GHz at ss, 20.4 /
*     17.6 GHz at ff with the 80-fin followers (14.7 / 12.5, 10.4 / 8.9, 19.3 / 16.2 GHz with 40; the first
*     cut: 11.9, 8.2 and 16.0 GHz at 0.15 fF). The gain is 0.957 at tt (0.950 ss, 0.959 ff; 0.941 / 0.919 /
*     0.949 with 40 fins), the held common mode 0.269 V at tt (0.269 ss, 0.277 ff; the bench's input at
*     0.50 V), and the effective sampling instant is -17.7 ps after ck's falling crossing at tt (-25.2 ss,
*     -13.3 ff; the first cut -19.8 ps at tt). The clock buffer's delay to the switch rose by 1.5 ps with
*     the 24-fin switch (the clk bench, its stand-in loads resized with these). The pair's transfer against
*     the input's (th_cal_residual_mv) is -0.0001 mV at tt. The level (about 0.25 V in the lane) leaves 0.45 V
*     of gate drive at tt and 0.41 V at ss (0.665 V), so an NMOS switch suffices and no PMOS half is needed.
*   Dummy ND*: nmos_slvt nfin=12 (half the switch), drain and source both on the hold node, gate ckb: it
*     takes back about the half of the switch's channel charge that is thrown onto the hold node at the
*     falling edge of ck (the held common mode then sits within about 2 mV of the tracked one).
*   Hold capacitor CH*: 10 fF a leg. kT/C noise: sqrt(kT/C) = 0.64 mV rms a leg at 10 fF and 25 C (0.72 mV
*     at 100 C; about 0.9 to 1.0 mV differential), under the 2 mV rms that the model assumes at the input;
*     12 fF (0.59 mV) cost 0.7 GHz of the ss bandwidth at doubled wire loads.
*   Gate TGs (NGA*, PGA*, NGB*, PGB*): nmos_lvt nfin=4 with pmos_lvt nfin=4. At the 0.5 V input common
*     mode (the pair's too) the PMOS half carries most of the conduction (about 2 kOhm in all); the
*     follower's gate load is about 1.5 fF (its gate-source capacitance is bootstrapped), so this pole is
*     near 50 GHz.
*   Inverter NIC/PIC: nmos_lvt nfin=1, pmos_lvt nfin=1; cal is static, so it only sets a level.
*   Every net other than vdd and vss carries one {cwire} capacitor to vss.
.include junctions.inc
.subckt th_slice inp inn ck ckb outp outn cal nbias vdd vss calp caln
* calb from cal
NPIC calb cal vdd vdd pmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
NNIC calb cal vss vss nmos_lvt nfin=1 l=20n asej={jn_area(1)} adej={jn_area(1)} psej={jn_perim(1)} pdej={jn_perim(1)}
* p leg gate network: TG from inp while cal = 0; TG from calp while cal = 1
NNGAP gp calb inp vss nmos_lvt nfin=4 l=20n asej={jn_area(4)} adej={jn_area(4)} psej={jn_perim(4)} pdej={jn_perim(4)}
NPGAP gp cal inp vdd pmos_lvt nfin=4 l=20n asej={jn_area(4)} adej={jn_area(4)} psej={jn_perim(4)} pdej={jn_perim(4)}
NNGBP gp cal calp vss nmos_lvt nfin=4 l=20n asej={jn_area(4)} adej={jn_area(4)} psej={jn_perim(4)} pdej={jn_perim(4)}
NPGBP gp calb calp vdd pmos_lvt nfin=4 l=20n asej={jn_area(4)} adej={jn_area(4)} psej={jn_perim(4)} pdej={jn_perim(4)}
* n leg gate network: TG from inn while cal = 0; TG from caln while cal = 1
NNGAN gn calb inn vss nmos_lvt nfin=4 l=20n asej={jn_area(4)} adej={jn_area(4)} psej={jn_perim(4)} pdej={jn_perim(4)}
NPGAN gn cal inn vdd pmos_lvt nfin=4 l=20n asej={jn_area(4)} adej={jn_area(4)} psej={jn_perim(4)} pdej={jn_perim(4)}
NNGBN gn cal caln vss nmos_lvt nfin=4 l=20n asej={jn_area(4)} adej={jn_area(4)} psej={jn_perim(4)} pdej={jn_perim(4)}
NPGBN gn calb caln vdd pmos_lvt nfin=4 l=20n asej={jn_area(4)} adej={jn_area(4)} psej={jn_perim(4)} pdej={jn_perim(4)}
* source followers and their tails
NFP0 vdd gp fp vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFP1 vdd gp fp vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFP2 vdd gp fp vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFP3 vdd gp fp vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFP4 vdd gp fp vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFP5 vdd gp fp vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFP6 vdd gp fp vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFP7 vdd gp fp vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFP8 vdd gp fp vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFP9 vdd gp fp vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFN0 vdd gn fn vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFN1 vdd gn fn vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFN2 vdd gn fn vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFN3 vdd gn fn vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFN4 vdd gn fn vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFN5 vdd gn fn vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFN6 vdd gn fn vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFN7 vdd gn fn vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFN8 vdd gn fn vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NFN9 vdd gn fn vss nmos_slvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTP0 fp nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTP1 fp nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTP2 fp nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTP3 fp nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTP4 fp nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTP5 fp nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTP6 fp nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTP7 fp nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTP8 fp nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTP9 fp nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTN0 fn nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTN1 fn nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTN2 fn nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTN3 fn nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTN4 fn nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTN5 fn nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTN6 fn nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTN7 fn nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTN8 fn nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
NTN9 fn nbias vss vss nmos_lvt nfin=8 l=20n asej={jn_area(8)} adej={jn_area(8)} psej={jn_perim(8)} pdej={jn_perim(8)}
* sampling switches and half-size dummies
NSP fp ck outp vss nmos_slvt nfin=24 l=20n asej={jn_area(24)} adej={jn_area(24)} psej={jn_perim(24)} pdej={jn_perim(24)}
NSN fn ck outn vss nmos_slvt nfin=24 l=20n asej={jn_area(24)} adej={jn_area(24)} psej={jn_perim(24)} pdej={jn_perim(24)}
NDP outp ckb outp vss nmos_slvt nfin=12 l=20n asej={jn_area(12)} adej={jn_area(12)} psej={jn_perim(12)} pdej={jn_perim(12)}
NDN outn ckb outn vss nmos_slvt nfin=12 l=20n asej={jn_area(12)} adej={jn_area(12)} psej={jn_perim(12)} pdej={jn_perim(12)}
* hold capacitors
CHP outp vss {10f*cscale}
CHN outn vss {10f*cscale}
* wire load, one a net
CW1 inp vss {cwire}
CW2 inn vss {cwire}
CW3 ck vss {cwire}
CW4 ckb vss {cwire}
CW5 outp vss {cwire}
CW6 outn vss {cwire}
CW7 cal vss {cwire}
CW8 nbias vss {cwire}
CW9 calb vss {cwire}
CW10 gp vss {cwire}
CW11 gn vss {cwire}
CW12 fp vss {cwire}
CW13 fn vss {cwire}
CW14 calp vss {cwire}
CW15 caln vss {cwire}
.ends th_slice
