"""GAMLO bias network layout (netlist/gamlo_bias.spice), drawn with klayout.db.

Run: $PYTHON_EXE layout/gamlo_bias.py build/gds/gamlo_bias.gds

Every device, its size and its nets stand in DEVICES below (one line a device, as in the
netlist); ROWS places them. A re-size is an edit of DEVICES; an added gate is a line in
DEVICES and its name in a row. The floorplan follows: each row is as tall as its tallest
device, the block as wide as its widest row.

Floorplan by function, bottom to top (x = 0 at the left edge of the device rows):
  MIM row   (b) XCT (tail capacitor, under MT), XCF (tail filter) | (c) XCCT (loop T)
  n row     (b) MT 64 fingers | MRNB (replica boost, 1/8 of MT on TG) | SPRE MPRE MR MNB
            (IBIAS mirror: diode MR between its 1:10 pre-mirror and the buffer diode)
  n row     (e) SSB SCB | (d) loop CM mirror MC3 MC4, MCM MRN (side by side), SOCn PDCM,
            OCM's join SJOn, its follower's inputs and tail FO1 FO2 FOT, boost switches |
            (c) MT3 MT4, VBN preset MNG SGN, CT clamp CKN | (b) MTD MTDB (tail-gate diode
            and its boost, side by side) STDB, bypass switches SBY SBYD
            SBYP PDTG, the tail gate's copy for CX (MTDX1-2 SCC SCN PDX)
  p row     (e) SREF | (d) loop CM amplifier MC1 MC2 (input pair side by side) MCT SOCp
            SJOp, replica MRP MRPB PUBP | (c) loop T amplifier MTT STT MT1 MT2 (side by side)
            PUBN, MPG SPG SGP CKP | (b) MPD MPC MPCB (diode and its outputs) SPCB PUPD MPB,
            the copy's sources MPCX1-2 SCX
  res row   (d) XRZC (its OCM end first), XRRN XRRNB | (e) loop CM's dividers, RC and RS
            interleaved, then RR (VTREF) | (c) XRG
  n row     (a) sequencer nfets      } the n and p device of each gate in one column (the
  p row     (a) sequencer pfets      } preset, damping, CN and REL ramps: reset nfet under
                                       source pfet; then RELB, PCH and TRK for (f))
  p row     (a) the preset and damping ramps' MOS capacitors XCDP XCDD
  n row     (a) the CN and REL ramps' MOS capacitors XCDC XCDR | (b) CX, the tail filter's
            main capacitor
  res row   (b) XRF in four folded quarters of 1120 um (the inner joins on tap switches
            SBT1-3 in the n row of the bypass switches)
  res row   (f) the filters' RFN (2240 um) and RFP (two halves of 1870 um, the join on
            the tap switch SBPT beside SBPn), RTP
  n row     (f) followers' bias, VBN's follower and switches, OCM's follower's switch
  n row     (f) VBP's follower, switches and tracking switch, between p rows of their pfets
  n rows    (f) the filter capacitors CFN1 CFN2 CFO CFP1 CFP2, one a row (150 um, L=8), each
            between p rows of the filters' pfets, whose n-taps keep every p-tap within 15 um
            of an n-tap (LU.3)
  MIM row   (d) XCCC
The loop CM amplifier and the replica stand at the left of their rows, n devices under p
devices, under their dividers and XRZC, so that OCM, CTD and VCMR stay short (OCM's wiring
costs loop CM phase margin: with OCM's follower and join switches up among the filters its
trunk crossed the block, 88 fF against 30 fF with them here; OCMF, on its 9.9 pF, runs up
instead); loop T is in the middle, the tail-gate source at the right, the sequencer with its
ramps next to their capacitors at the top.

Wiring (the block's own plan, no router): every row has a channel of met2 tracks above and
below it; each device terminal drops to its net's track on met1. A net that meets more than
one channel has a met3 trunk (vertical) through them, placed near its terminals. VDD and VSS
are met3 trunks at both edges; substrate and well taps run along each device row. The MIMs
share one met3 bottom plate (every MIM here has VSS on it), tied to the VSS trunks; each top
plate (met4) reaches its channel through a via stack beside the plates.
"""
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130_draw import Drawer, g  # noqa: E402

# ------------------------------------------------------------------ sizes (netlist)
# name: kind (n/p MOS, r res_high_po, c MIM), W, L, nf, terminals (MOS: d g s, bulk is
# VSS for n and VDD for p; r and c: first, second; a MIM's first terminal is its top plate)
DEVICES = [
    # (a) start sequencer: enable inverter, the preset, damping, CN and REL ramps, their inverters, NOR gates, drivers
    ("IE_n", "n", 4.0, 0.15, 1, ("ENB", "EN", "VSS")),
    ("IE_p", "p", 8.0, 0.15, 2, ("ENB", "EN", "VDD")),
    ("MRPP", "p", 16.0, 0.5, 4, ("ENP", "PD", "VDD")),
    ("RPR", "n", 1.0, 0.15, 1, ("ENP", "ENB", "VSS")),
    ("CDP", "p", 31.6, 4.0, 8, ("VDD", "ENP", "VDD")),
    ("IP1_n", "n", 1.0, 0.15, 1, ("ENPB", "ENP", "VSS")),
    ("IP1_p", "p", 2.0, 0.15, 1, ("ENPB", "ENP", "VDD")),
    ("IP2_n", "n", 1.0, 0.15, 1, ("ENPD", "ENPB", "VSS")),
    ("IP2_p", "p", 2.0, 0.15, 1, ("ENPD", "ENPB", "VDD")),
    ("PN1", "n", 1.0, 0.15, 1, ("PS", "ENB", "VSS")),
    ("PN2", "n", 1.0, 0.15, 1, ("PS", "ENPD", "VSS")),
    ("PP1", "p", 4.0, 0.15, 1, ("PMID", "ENB", "VDD")),
    ("PP2", "p", 4.0, 0.15, 1, ("PS", "ENPD", "PMID")),
    ("PI1_n", "n", 2.0, 0.15, 1, ("PSTB", "PS", "VSS")),
    ("PI1_p", "p", 4.0, 0.15, 1, ("PSTB", "PS", "VDD")),
    ("PI2_n", "n", 4.0, 0.15, 1, ("PST", "PSTB", "VSS")),
    ("PI2_p", "p", 8.0, 0.15, 2, ("PST", "PSTB", "VDD")),
    ("MRQ", "p", 16.0, 0.5, 4, ("ENQ", "PD", "VDD")),
    ("RQR", "n", 1.0, 0.15, 1, ("ENQ", "ENB", "VSS")),
    ("CDD", "p", 48.0, 4.0, 8, ("VDD", "ENQ", "VDD")),
    ("IQ1_n", "n", 1.0, 0.15, 1, ("ENQB", "ENQ", "VSS")),
    ("IQ1_p", "p", 2.0, 0.15, 1, ("ENQB", "ENQ", "VDD")),
    ("IQ2_n", "n", 1.0, 0.15, 1, ("ENQD", "ENQB", "VSS")),
    ("IQ2_p", "p", 2.0, 0.15, 1, ("ENQD", "ENQB", "VDD")),
    ("QN1", "n", 1.0, 0.15, 1, ("DQ", "ENB", "VSS")),
    ("QN2", "n", 1.0, 0.15, 1, ("DQ", "ENQD", "VSS")),
    ("QP1", "p", 4.0, 0.15, 1, ("QMID", "ENB", "VDD")),
    ("QP2", "p", 4.0, 0.15, 1, ("DQ", "ENQD", "QMID")),
    ("QI1_n", "n", 1.0, 0.15, 1, ("DQB", "DQ", "VSS")),
    ("QI1_p", "p", 2.0, 0.15, 1, ("DQB", "DQ", "VDD")),
    ("QI2_n", "n", 0.85, 1.0, 1, ("DAMP", "DQB", "VSS")),
    ("QI2_p", "p", 4.0, 0.15, 1, ("DAMP", "DQB", "VDD")),
    ("MRR", "p", 2.0, 0.5, 1, ("ENR", "PD", "VDD")),
    ("RRR", "n", 1.0, 0.15, 1, ("ENR", "ENB", "VSS")),
    ("CDR", "n", 144.0, 4.0, 16, ("ENR", "VDD", "ENR")),
    ("IR1_n", "n", 1.0, 0.15, 1, ("ENRB", "ENR", "VSS")),
    ("IR1_p", "p", 2.0, 0.15, 1, ("ENRB", "ENR", "VDD")),
    ("IR2_n", "n", 1.0, 0.15, 1, ("REL", "ENRB", "VSS")),
    ("IR2_p", "p", 2.0, 0.15, 1, ("REL", "ENRB", "VDD")),
    ("MRC", "p", 2.0, 0.5, 1, ("ENC", "PD", "VDD")),
    ("RRC", "n", 1.0, 0.15, 1, ("ENC", "ENB", "VSS")),
    ("CDC", "n", 44.0, 4.0, 4, ("ENC", "VDD", "ENC")),
    ("IC1_n", "n", 1.0, 0.15, 1, ("CNB", "ENC", "VSS")),
    ("IC1_p", "p", 2.0, 0.15, 1, ("CNB", "ENC", "VDD")),
    ("IC2_n", "n", 1.0, 0.15, 1, ("CN", "CNB", "VSS")),
    ("IC2_p", "p", 2.0, 0.15, 1, ("CN", "CNB", "VDD")),
    ("BN1", "n", 1.0, 0.15, 1, ("BY", "ENB", "VSS")),
    ("BN2", "n", 1.0, 0.15, 1, ("BY", "REL", "VSS")),
    ("BP1", "p", 4.0, 0.15, 1, ("BMID", "ENB", "VDD")),
    ("BP2", "p", 4.0, 0.15, 1, ("BY", "REL", "BMID")),
    ("BI_n", "n", 1.0, 0.15, 1, ("BYB", "BY", "VSS")),
    ("BI_p", "p", 2.0, 0.15, 1, ("BYB", "BY", "VDD")),
    # (b) mirrors, tail gate source and filter, tail
    ("MR", "n", 4.0, 0.5, 1, ("IBIAS", "IBIAS", "VSS")),
    ("MPRE", "n", 40.0, 0.5, 10, ("PRE", "IBIAS", "VSS")),
    ("SPRE", "n", 10.0, 0.15, 2, ("PD", "EN", "PRE")),
    ("MPD", "p", 20.0, 0.5, 4, ("PD", "PD", "VDD")),
    ("PUPD", "p", 1.0, 0.15, 1, ("PD", "EN", "VDD")),
    ("MPC", "p", 10.0, 0.5, 2, ("TGR", "PD", "VDD")),
    ("MTD", "n", 20.0, 0.5, 5, ("TGR", "TGR", "VSS")),
    ("MPCB", "p", 80.0, 0.5, 16, ("TGB1", "PD", "VDD")),
    ("SPCB", "p", 20.0, 0.15, 4, ("TGR", "PSTB", "TGB1")),
    ("MTDB", "n", 160.0, 0.5, 40, ("TGB2", "TGR", "VSS")),
    ("STDB", "n", 20.0, 0.15, 4, ("TGR", "PS", "TGB2")),
    ("RF1", "r", 0.35, 1120.0, 0, ("TGR", "RFA")),
    ("RF2", "r", 0.35, 1120.0, 0, ("RFA", "RFB")),
    ("RF3", "r", 0.35, 1120.0, 0, ("RFB", "RFC")),
    ("RF4", "r", 0.35, 1120.0, 0, ("RFC", "TG")),
    ("SBT1", "n", 1.0, 0.15, 1, ("TGR", "BY", "RFA")),
    ("SBT2", "n", 1.0, 0.15, 1, ("TGR", "BY", "RFB")),
    ("SBT3", "n", 1.0, 0.15, 1, ("TGR", "BY", "RFC")),
    ("MPCX1", "p", 10.0, 0.5, 2, ("TGCS", "PD", "VDD")),
    ("MPCX2", "p", 10.0, 0.5, 2, ("TGCS", "PD", "VDD")),
    ("SCX", "p", 8.0, 0.15, 2, ("TGC", "BYB", "TGCS")),
    ("MTDX1", "n", 20.0, 0.5, 5, ("TGC", "TGC", "VSS")),
    ("MTDX2", "n", 20.0, 0.5, 5, ("TGC", "TGC", "VSS")),
    ("SCC", "n", 8.0, 0.15, 2, ("TGX", "CNB", "TGC")),
    ("CX", "n", 100.0, 8.0, 10, ("VSS", "TGX", "VSS")),
    ("SCN", "n", 16.0, 0.15, 4, ("TG", "CN", "TGX")),
    ("PDX", "n", 1.0, 0.15, 1, ("TGX", "ENB", "VSS")),
    ("CF", "c", 22.0, 22.0, 0, ("TG", "VSS")),
    ("SBY", "n", 16.0, 0.15, 4, ("TGR", "BY", "TG")),
    ("SBYD", "n", 10.0, 0.15, 2, ("TG", "BYB", "TG")),
    ("SBYP", "n", 20.0, 0.15, 4, ("TGR", "PST", "TG")),
    ("PDTG", "n", 1.0, 0.15, 1, ("TG", "ENB", "VSS")),
    ("MT", "n", 640.0, 0.5, 64, ("TAIL", "TG", "VSS")),
    ("CT", "c", 32.0, 32.0, 0, ("TAIL", "VSS")),
    ("MPB", "p", 2.0, 0.5, 1, ("NBUF", "PD", "VDD")),
    ("MNB", "n", 2.0, 0.5, 1, ("NBUF", "NBUF", "VSS")),
    # (e) reference dividers
    ("SREF", "p", 4.0, 0.15, 1, ("RTOP", "ENB", "VDD")),
    ("RR1", "r", 0.35, 10.0, 0, ("RTOP", "R1")),
    ("RR2", "r", 0.35, 10.0, 0, ("R1", "R2")),
    ("RR3", "r", 0.35, 10.0, 0, ("R2", "R3")),
    ("RR4", "r", 0.35, 10.0, 0, ("R3", "R4")),
    ("RR5", "r", 0.35, 10.0, 0, ("R4", "R5")),
    ("RR6", "r", 0.35, 10.0, 0, ("R5", "VTREF")),
    ("RR7", "r", 0.35, 10.0, 0, ("VTREF", "VSS")),
    ("RC1", "r", 0.35, 10.0, 0, ("VDD", "C1")),
    ("RC2", "r", 0.35, 10.0, 0, ("C1", "C2")),
    ("RC3", "r", 0.35, 10.0, 0, ("C2", "C3")),
    ("RC4", "r", 0.35, 10.0, 0, ("C3", "C4")),
    ("RC5", "r", 0.35, 10.0, 0, ("C4", "C5")),
    ("RC6", "r", 0.35, 10.0, 0, ("C5", "VCMR")),
    ("RC7", "r", 0.35, 10.54, 0, ("VCMR", "CBOT")),
    ("SCB", "n", 8.0, 0.15, 2, ("CBOT", "EN", "VSS")),
    ("RS1", "r", 0.35, 10.0, 0, ("CT", "S1")),
    ("RS2", "r", 0.35, 10.0, 0, ("S1", "S2")),
    ("RS3", "r", 0.35, 10.0, 0, ("S2", "S3")),
    ("RS4", "r", 0.35, 10.0, 0, ("S3", "S4")),
    ("RS5", "r", 0.35, 10.0, 0, ("S4", "CTD")),
    ("RS6", "r", 0.35, 10.0, 0, ("CTD", "S6")),
    ("RS7", "r", 0.35, 10.0, 0, ("S6", "SBOT")),
    ("SSB", "n", 8.0, 0.15, 2, ("SBOT", "EN", "VSS")),
    # (c) loop T, its compensation, the VBN preset generator and the CT clamp
    ("MTT", "p", 4.0, 0.5, 1, ("TTS", "PD", "VDD")),
    ("STT", "p", 2.0, 0.15, 1, ("TTAIL", "PST", "TTS")),
    ("MT1", "p", 10.0, 0.5, 2, ("TD1", "VTREF", "TTAIL")),
    ("MT2", "p", 10.0, 0.5, 2, ("VBNI", "TAIL", "TTAIL")),
    ("MT3", "n", 8.0, 4.0, 2, ("TD1", "TD1", "VSS")),
    ("MT4", "n", 8.0, 4.0, 2, ("VBNI", "TD1", "VSS")),
    ("CCT", "c", 22.0, 22.0, 0, ("VBNI", "VSS")),
    ("PUBN", "p", 1.0, 0.15, 1, ("VBNI", "EN", "VDD")),
    ("CKP", "p", 24.0, 0.15, 6, ("CT", "PSTB", "VDD")),
    ("CKN", "n", 6.0, 0.15, 1, ("CT", "PST", "VSS")),
    ("MPG", "p", 40.0, 0.5, 8, ("VGS1", "PD", "VDD")),
    ("SPG", "p", 40.0, 0.15, 8, ("VBNG", "PSTB", "VGS1")),
    ("MNG", "n", 24.0, 0.15, 6, ("VBNG", "VBNG", "VTG")),
    ("RG", "r", 1.41, 1.8, 0, ("VTG", "VSS")),
    ("SGN", "n", 20.0, 0.15, 4, ("VBN", "PST", "VBNG")),
    ("SGP", "p", 40.0, 0.15, 8, ("VBN", "PSTB", "VBNG")),
    # (d) VBP replica and loop CM
    ("MRN", "n", 1.0, 0.15, 1, ("RND", "VBN", "TAIL")),
    ("RRN", "r", 0.35, 1.0, 0, ("RND", "VBPI")),
    ("MRP", "p", 4.0, 0.15, 1, ("VBPI", "VBPI", "VDD")),
    ("MRNB", "n", 80.0, 0.5, 8, ("RNBD", "TG", "VSS")),
    ("SRNB", "n", 20.0, 0.15, 4, ("RNBD", "PST", "RNS")),
    ("RRNB", "r", 1.41, 2.4, 0, ("RNS", "VBP")),
    ("MRPB", "p", 24.0, 0.15, 6, ("RPD", "VBP", "VDD")),
    ("SRPB", "n", 20.0, 0.15, 4, ("RPD", "PST", "VBP")),
    ("PUBP", "p", 1.0, 0.15, 1, ("VBPI", "EN", "VDD")),
    ("MCM", "n", 4.0, 0.15, 1, ("RND", "OCM", "TAIL")),
    ("SOCn", "n", 2.0, 0.15, 1, ("OCM", "PST", "VBN")),
    ("SOCp", "p", 4.0, 0.15, 1, ("OCM", "PSTB", "VBN")),
    ("MCT", "p", 8.0, 0.5, 2, ("CTL", "PD", "VDD")),
    ("MC1", "p", 8.0, 0.5, 2, ("CD1", "VCMR", "CTL")),
    ("MC2", "p", 8.0, 0.5, 2, ("OCM", "CTD", "CTL")),
    ("MC3", "n", 4.0, 0.5, 1, ("CD1", "CD1", "VSS")),
    ("MC4", "n", 4.0, 0.5, 1, ("OCM", "CD1", "VSS")),
    ("RZC", "r", 0.35, 72.0, 0, ("OCM", "OCZ")),
    ("CCC", "c", 15.5, 15.5, 0, ("OCZ", "VSS")),
    ("PDCM", "n", 1.0, 0.15, 1, ("OCM", "ENB", "VSS")),
    # (f) the filters after REL: RELB, the phases, the followers' bias, VBN's, VBP's and OCM's
    ("LI_n", "n", 1.0, 0.15, 1, ("RELB", "REL", "VSS")),
    ("LI_p", "p", 2.0, 0.15, 1, ("RELB", "REL", "VDD")),
    ("HN1", "n", 1.0, 0.15, 1, ("PCH", "ENB", "VSS")),
    ("HN2", "n", 1.0, 0.15, 1, ("PCH", "CN", "VSS")),
    ("HP1", "p", 4.0, 0.15, 1, ("HMID", "ENB", "VDD")),
    ("HP2", "p", 4.0, 0.15, 1, ("PCH", "CN", "HMID")),
    ("HI_n", "n", 1.0, 0.15, 1, ("PCHB", "PCH", "VSS")),
    ("HI_p", "p", 2.0, 0.15, 1, ("PCHB", "PCH", "VDD")),
    ("TN1", "n", 1.0, 0.15, 1, ("TRK", "CNB", "VSS")),
    ("TN2", "n", 1.0, 0.15, 1, ("TRK", "REL", "VSS")),
    ("TP1", "p", 4.0, 0.15, 1, ("TMID", "CNB", "VDD")),
    ("TP2", "p", 4.0, 0.15, 1, ("TRK", "REL", "TMID")),
    ("TI_n", "n", 1.0, 0.15, 1, ("TRKB", "TRK", "VSS")),
    ("TI_p", "p", 2.0, 0.15, 1, ("TRKB", "TRK", "VDD")),
    ("STPn", "n", 4.0, 0.15, 1, ("VBPI", "TRK", "VPR")),
    ("STPp", "p", 8.0, 0.15, 2, ("VBPI", "TRKB", "VPR")),
    ("RTP", "r", 1.41, 4.2, 0, ("VPR", "VBPF")),
    ("MFB", "p", 4.0, 0.5, 1, ("FBS", "PD", "VDD")),
    ("SFB", "p", 2.0, 0.15, 1, ("FBD", "BYB", "FBS")),
    ("MFD", "n", 4.0, 0.5, 1, ("FBD", "FBD", "VSS")),
    ("PDFB", "n", 1.0, 0.15, 1, ("FBD", "BYB", "VSS")),
    ("RFN", "r", 0.35, 2240.0, 0, ("VBNI", "VBN")),
    ("SBNn", "n", 20.0, 0.15, 4, ("VBNI", "BY", "VBN")),
    ("SBNp", "p", 40.0, 0.15, 8, ("VBNI", "BYB", "VBN")),
    ("CFN1", "n", 150.0, 8.0, 15, ("VSS", "VBNF", "VSS")),
    ("CFN2", "n", 150.0, 8.0, 15, ("VSS", "VBNF", "VSS")),
    ("SJNn", "n", 20.0, 0.15, 4, ("VBN", "REL", "VBNF")),
    ("SJNp", "p", 40.0, 0.15, 8, ("VBN", "RELB", "VBNF")),
    ("PUNF", "p", 1.0, 0.15, 1, ("VBNF", "EN", "VDD")),
    ("FNT", "n", 40.0, 0.5, 8, ("FNS", "FBD", "VSS")),
    ("FN1", "n", 80.0, 0.5, 16, ("FND", "VBN", "FNS")),
    ("FN2", "n", 80.0, 0.5, 16, ("FNO", "VBNF", "FNS")),
    ("FN3", "p", 80.0, 0.5, 16, ("FND", "FND", "VDD")),
    ("FN4", "p", 80.0, 0.5, 16, ("FNO", "FND", "VDD")),
    ("SFNn", "n", 8.0, 0.15, 2, ("FNO", "BY", "VBNF")),
    ("SFNp", "p", 16.0, 0.15, 4, ("FNO", "BYB", "VBNF")),
    ("RFP1", "r", 0.35, 1870.0, 0, ("VBPI", "RFPA")),
    ("RFP2", "r", 0.35, 1870.0, 0, ("RFPA", "VBP")),
    ("SBPT", "n", 1.0, 0.15, 1, ("VBPI", "BY", "RFPA")),
    ("SBPn", "n", 20.0, 0.15, 4, ("VBPI", "BY", "VBP")),
    ("SBPp", "p", 40.0, 0.15, 8, ("VBPI", "BYB", "VBP")),
    ("CFP1", "n", 150.0, 8.0, 15, ("VSS", "VBPF", "VSS")),
    ("CFP2", "n", 150.0, 8.0, 15, ("VSS", "VBPF", "VSS")),
    ("SJPn", "n", 20.0, 0.15, 4, ("VBP", "REL", "VBPF")),
    ("SJPp", "p", 40.0, 0.15, 8, ("VBP", "RELB", "VBPF")),
    ("PUPF", "p", 1.0, 0.15, 1, ("VBPF", "EN", "VDD")),
    ("FPT", "n", 40.0, 0.5, 8, ("FPS", "FBD", "VSS")),
    ("FP1", "n", 80.0, 0.5, 16, ("FPD", "VBPI", "FPS")),
    ("FP2", "n", 80.0, 0.5, 16, ("FPO", "VBPF", "FPS")),
    ("FP3", "p", 80.0, 0.5, 16, ("FPD", "FPD", "VDD")),
    ("FP4", "p", 80.0, 0.5, 16, ("FPO", "FPD", "VDD")),
    ("SFPn", "n", 8.0, 0.15, 2, ("FPO", "PCH", "VBPF")),
    ("SFPp", "p", 16.0, 0.15, 4, ("FPO", "PCHB", "VBPF")),
    ("CFO", "n", 150.0, 8.0, 15, ("VSS", "OCMF", "VSS")),
    ("SJOn", "n", 2.0, 0.15, 1, ("OCM", "REL", "OCMF")),
    ("SJOp", "p", 4.0, 0.15, 1, ("OCM", "RELB", "OCMF")),
    ("PUOF", "p", 1.0, 0.15, 1, ("OCMF", "EN", "VDD")),
    ("FOT", "n", 10.0, 0.5, 2, ("FOS", "FBD", "VSS")),
    ("FO1", "n", 4.0, 0.5, 1, ("FOD", "OCM", "FOS")),
    ("FO2", "n", 4.0, 0.5, 1, ("FOO", "OCMF", "FOS")),
    ("FO3", "p", 40.0, 0.5, 8, ("FOD", "FOD", "VDD")),
    ("FO4", "p", 40.0, 0.5, 8, ("FOO", "FOD", "VDD")),
    ("SFOn", "n", 4.0, 0.15, 1, ("FOO", "BY", "OCMF")),
    ("SFOp", "p", 8.0, 0.15, 2, ("FOO", "BYB", "OCMF")),
]

# the sequencer in signal order, its n devices and the p device of the same gate in the
# same position (an added gate: its n and p devices at one position in both lists)
SEQ_N = ["IE_n", "RPR", "IP1_n", "IP2_n", "PN1", "PN2", "PI1_n", "PI2_n",
         "RQR", "IQ1_n", "IQ2_n", "QN1", "QN2", "QI1_n", "QI2_n", "RRC", "IC1_n", "IC2_n", "RRR", "IR1_n", "IR2_n",
         "BN1", "BN2",
         "BI_n", "LI_n", "HN1", "HN2", "HI_n", "TN1", "TN2", "TI_n"]
SEQ_P = ["IE_p", "MRPP", "IP1_p", "IP2_p", "PP1", "PP2", "PI1_p", "PI2_p",
         "MRQ", "IQ1_p", "IQ2_p", "QP1", "QP2", "QI1_p", "QI2_p", "MRC", "IC1_p", "IC2_p", "MRR", "IR1_p", "IR2_p",
         "BP1", "BP2",
         "BI_p", "LI_p", "HP1", "HP2", "HI_p", "TP1", "TP2", "TI_p"]
# the sequencer's n and p devices stand in the same columns (slot = the wider of the two),
# so each gate's output and inputs are short vertical runs between the two rows
SEQ_SLOT = {}
for _n, _p in zip(SEQ_N, SEQ_P):
    SEQ_SLOT[_n] = SEQ_SLOT[_p] = (_n, _p)
DIV_CS = [x for k in range(1, 8) for x in ("RC%d" % k, "RS%d" % k)]
DIV_R = ["RR%d" % k for k in range(1, 8)]
# loop CM's strings drawn from their bottom (units 7 to 1), so CTD and VCMR, units 5-6 from
# the top, sit near the amplifier's inputs at the row's left end
DIV_CS_R = [x for k in range(7, 0, -1) for x in ("RC%d" % k, "RS%d" % k)]

# Rows, bottom to top: (kind, [devices], options). Kinds: mimup (tabs up), mimdn (tabs
# down), n, p, res (max body length of a fold: a longer resistor is folded into equal
# series pieces joined at their heads).
ROWS = [
    ("mimup", ["CT", "CF", "CCT"], {}),
    ("n", ["MT", "MRNB", "SPRE", "MPRE", "MR", "MNB"], {}),
    ("n", ["SSB", "SCB", "MC3", "MC4", "MCM", "MRN", "SOCn", "PDCM", "SJOn", "FO1", "FO2", "FOT",
           "SRNB", "SRPB",
           "MT3", "MT4", "MNG", "SGN", "CKN",
           "MTD", "MTDB", "STDB", "SBY", "SBYD", "SBYP", "SBT1", "SBT2", "SBT3", "PDTG",
           "MTDX1", "MTDX2", "SCC", "SCN", "PDX"], {}),
    ("p", ["SREF", "MRP", "MRPB", "PUBP", "SOCp", "SJOp", "MCT", "MC2", "MC1",
           "MTT", "STT", "MT1", "MT2", "PUBN", "MPG", "SPG", "SGP", "CKP",
           "MPD", "MPC", "MPCB", "SPCB", "PUPD", "MPB", "MPCX1", "MPCX2", "SCX"], {}),
    ("res", ["RZC", "RRN", "RRNB"] + DIV_CS_R + DIV_R + ["RG"], {"lmax": 20.0}),
    ("n", SEQ_N, {}),
    ("p", SEQ_P, {}),
    ("p", ["CDP", "CDD"], {}),
    ("n", ["CDC", "CDR", "CX"], {}),
    ("res", ["RF1", "RF2", "RF3", "RF4"], {"lmax": 80.0}),
    ("res", ["RFN", "RFP1", "RFP2", "RTP"], {"lmax": 80.0}),
    ("n", ["PDFB", "MFD", "FNT", "FN1", "FN2", "SFNn", "SBNn", "SJNn",
           "SFOn"], {}),
    ("p", ["SFB", "MFB", "PUNF", "FN3", "FN4"], {}),
    ("n", ["FPT", "FP1", "FP2", "SFPn", "SBPn", "SBPT", "SJPn", "STPn"], {}),
    ("p", ["SFNp", "SBNp", "SJNp", "PUOF", "FO3", "FO4"], {}),
    ("n", ["CFN1"], {}),
    ("p", ["SFOp", "PUPF"], {}),
    ("n", ["CFN2"], {}),
    ("p", ["FP3", "FP4"], {}),
    ("n", ["CFO"], {}),
    ("p", ["SFPp", "SBPp"], {}),
    ("n", ["CFP1"], {}),
    ("p", ["SJPp", "STPp"], {}),
    ("n", ["CFP2"], {}),
    ("mimdn", ["CCC"], {}),
]

# resistors drawn from their second terminal: XRZC's OCM end next to the loop CM amplifier
# (every fF on OCM, the 130 kohm zero resistor's high end, costs loop CM phase margin)
REVERSED = {"RZC"}

# MOS devices drawn with the gate bar above: loop CM's inputs (CTD, VCMR) and MCM's gate
# (OCM) then meet the channel next to the dividers and XRZC, and the amplifier's inner nodes
# (CD1, CTL) stay in the channel between the amplifier's two rows
FLIPPED = {"MCM", "MC1", "MC2", "MCT"}
# the RS string starts flipped, so that CTD (units 5-6) meets the channel under the row, as
# VCMR (units 6-7) does

# Nets labelled in the top cell: the ports, and inner nets that benches probe by name
PORTS = ["IBIAS", "EN", "CT", "TAIL", "VBN", "VBP", "NBUF", "DAMP", "VDD", "VSS"]
INNER_LABELS = ["TG", "TGR", "VTREF", "OCM", "PST", "DQ"]

# ------------------------------------------------------------------ floorplan constants
DEV_GAP = 0.7        # between devices in a row (implants 0.45 apart)
RES_GAP = 0.85       # rpm to rpm between resistor pieces (rpm.2: 0.84)
MIM_GAP = 1.6        # capm to capm
TRACK_GAP = 0.4      # met2 tracks
TRUNK_GAP = 0.4      # met3 trunks
WIDTH = {"VDD": 0.8, "VSS": 0.8, "TAIL": 1.2}   # track width; plain nets 0.4
PWR_W = 1.0          # power trunk width
X0 = 0.5             # first device's left edge


def hw(net):
    return WIDTH.get(net, 0.4) / 2


def seg_width(nf, l):
    return (nf + 1) * 0.29 + nf * l


class Block:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("gamlo_bias")
        self.d = Drawer(self.ly, self.top)
        self.dev = {t[0]: t for t in DEVICES}
        placed = [n for _, names, _ in ROWS for n in names]
        missing = set(self.dev) - set(placed)
        extra = [n for n in placed if n not in self.dev]
        if missing or extra or len(placed) != len(set(placed)):
            raise SystemExit("ROWS and DEVICES disagree: missing %s, unknown %s" %
                             (sorted(missing), extra))
        # channels: list of dicts {pins: [(net, x, y_from)], y0, tracks}
        self.channels = []

    # ------------------------------------------------------------ row widths (pass 1)
    def res_pieces(self, name, lmax):
        _, _, w, l, _, _ = self.dev[name]
        n = max(1, int(math.ceil(l / lmax - 1e-9)))
        return n, g(l / n), w

    def row_width(self, kind, names, opt):
        if kind in ("n", "p"):
            ws = [self.slot(n) for n in names]
            return sum(ws) + DEV_GAP * (len(ws) - 1)
        if kind == "res":
            x = 0.0
            prev = None
            for n in names:
                cnt, _, w = self.res_pieces(n, opt["lmax"])
                for _ in range(cnt):
                    h = w / 2 + 0.46
                    x += (h if prev is None else prev + RES_GAP + h)
                    prev = h
            return x + prev
        ws = [self.dev[n][2] for n in names]
        return sum(ws) + MIM_GAP * (len(ws) - 1)

    def slot(self, n):
        """Width a MOS device takes in its row: its own, or its sequencer column's."""
        if n in SEQ_SLOT:
            return max(seg_width(self.dev[m][4], self.dev[m][3]) for m in SEQ_SLOT[n])
        return seg_width(self.dev[n][4], self.dev[n][3])

    # ------------------------------------------------------------ channels
    def new_channel(self):
        ch = {"pins": [], "y0": None, "tracks": {}, "top": None}
        self.channels.append(ch)
        return len(self.channels) - 1

    def pin(self, ci, net, x, y_from):
        self.channels[ci]["pins"].append((net, g(x), g(y_from)))

    # ------------------------------------------------------------ build
    def build(self, out):
        self.W = max(self.row_width(k, n, o) for k, n, o in ROWS) + 2 * X0
        W = self.W
        # power trunks: VSS inner, VDD outer, both sides
        self.pwr_x = {"VSS": [-1.2 - PWR_W / 2, W + 1.2 + PWR_W / 2],
                      "VDD": [-2.6 - PWR_W / 2, W + 2.6 + PWR_W / 2]}
        # pass 1: the rows' pins in their channels, rows stacked with channels of unknown
        # height; geometry is drawn in pass 2, once every channel's tracks are packed
        self.plan = []
        for kind, names, opt in ROWS:
            if kind == "mimup":
                self.plan.append(("row", kind, names, opt))
                self.plan.append(("ch", self.new_channel()))
            elif kind == "mimdn":
                self.plan.append(("ch", self.new_channel()))
                self.plan.append(("row", kind, names, opt))
            else:
                self.plan.append(("ch", self.new_channel()))
                self.plan.append(("row", kind, names, opt))
                self.plan.append(("ch", self.new_channel()))
                if kind in ("n", "p"):
                    self.plan.append(("rail", kind))
        # pin x positions do not depend on y: place rows at y = 0 in a dry run to learn them
        self.dry = True
        self.walk()
        self.assign_trunks()
        self.pack_tracks()
        # pass 2: real geometry
        self.ly.clear()
        self.top = self.ly.create_cell("gamlo_bias")
        self.d = Drawer(self.ly, self.top)
        for ch in self.channels:
            ch["pins"] = []
        self.dry = False
        self.walk()
        self.draw_wiring()
        self.draw_labels()
        os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
        self.ly.write(out)
        bb = self.top.dbbox()
        print("gamlo_bias: %.2f x %.2f um = %.0f um2 -> %s" % (bb.width(), bb.height(),
                                                             bb.width() * bb.height(), out))

    def walk(self):
        """Stack rows and channels from y = 0 up; in the dry run channels are 0 tall."""
        y = 0.0
        self.rails = []
        self.mim_plates = []
        items = self.plan
        for i, it in enumerate(items):
            if it[0] == "ch":
                ch = self.channels[it[1]]
                ch["y0"] = y
                hgt = 0.0 if self.dry else ch["height"]
                ch["top"] = y + hgt
                y = y + hgt
                continue
            if it[0] == "rail":
                y = self.rail(y, it[1])
                continue
            _, kind, names, opt = it
            below = items[i - 1][1] if i > 0 and items[i - 1][0] == "ch" else None
            above = items[i + 1][1] if i + 1 < len(items) and items[i + 1][0] == "ch" else None
            if kind in ("n", "p"):
                y = self.mos_row(y, kind, names, below, above)
            elif kind == "res":
                y = self.res_row(y, names, opt, below, above)
            else:
                y = self.mim_row(y, kind, names, below, above)
        self.y_top = y

    # ------------------------------------------------------------ MOS rows
    def mos_row(self, y, kind, names, ch_g, ch_sd):
        """n row: p-tap rail, gap, (gate channel already below), devices, S/D channel.
        p row: devices, S/D channel, n-tap rail above (in the row's n-well).
        Here y is the top of the gate channel; returns the y where the S/D channel starts.
        """
        d = self.d
        hmax = max(self.dev[n][2] / self.dev[n][4] + (0.7 if n in FLIPPED else 0.0)
                   for n in names)
        y0 = y + 0.85          # gate bar bottom 0.3 above the channel
        self.nw_y0 = y0 - 0.5
        x = X0
        for n in names:
            _, k, w, l, nf, (dn, gn, sn) = self.dev[n]
            up = n in FLIPPED
            if self.dry:
                m = {"cols": [g(x + 0.145 + i * (0.29 + l)) for i in range(nf + 1)],
                     "m1": (0, 0), "gbar": (0, 0, 0, 0)}
            else:
                m = d.mos(x, y0, k, w, l, nf, gate="above" if up else "below", nwell=False)
            # a flipped device: gate bar above, gate to the channel above, sources and
            # drains down to the channel below
            ch_gate, ch_cols = (ch_sd, ch_g) if up else (ch_g, ch_sd)
            self.pin(ch_gate, gn, self.gate_x(x, nf, l), m["gbar"][3 if up else 1])
            for i, xc in enumerate(m["cols"]):
                self.pin(ch_cols, sn if i % 2 == 0 else dn, xc, m["m1"][0 if up else 1])
            x += self.slot(n) + DEV_GAP
        return y0 + hmax + 0.3

    def rail(self, y, kind):
        """Tap strip along a MOS row, above its S/D channel: p-tap to VSS for an n row,
        n-tap to VDD in the row's n-well for a p row; met1 out to both power trunks."""
        d = self.d
        W = self.W
        ya, yb = y + 0.35, y + 0.76
        if not self.dry:
            d.tap(0.3, ya, W - 0.3, yb, "p" if kind == "n" else "n")
            net = "VSS" if kind == "n" else "VDD"
            xl, xr = self.pwr_x[net]
            d.rect("m1", xl - PWR_W / 2, ya, xr + PWR_W / 2, yb)
            for x in (xl, xr):
                d.via13(x - PWR_W / 2, ya, x + PWR_W / 2, yb)
            if kind == "p":
                d.rect("nwell", 0.0, self.nw_y0, W, yb + 0.4)
        return yb + (0.4 if kind == "p" else 0.0) + 0.5

    @staticmethod
    def gate_x(x, nf, l):
        """x of the gate bar's centre, as Drawer.mos places it."""
        sd = 0.29
        cols0 = x + sd / 2
        colsn = x + nf * (sd + l) + sd / 2
        gx0 = x + sd
        gxn = x + sd + (nf - 1) * (sd + l) + l
        return (min(gx0, cols0) + max(gxn, colsn)) / 2

    # ------------------------------------------------------------ resistor rows
    def res_row(self, y, names, opt, ch_b, ch_t):
        d = self.d
        lmax = opt["lmax"]
        y0 = y + 2.5            # body bottom: heads and rpm (2.28) above the channel
        x = X0
        prev = None
        ytop = y0
        flip = {}
        # a divider string alternates its pieces' orientation, so each inner node is a
        # jumper-free pair of terminals in one channel
        for strg, first in ((DIV_CS_R[0::2], False), (DIV_CS_R[1::2], True), (DIV_R, False)):
            for i, n in enumerate(strg):
                flip[n] = (i % 2 == 1) != first
        for n in names:
            cnt, lb, w = self.res_pieces(n, lmax)
            a, b = self.dev[n][5]
            if n in REVERSED:
                a, b = b, a
            h = w / 2 + 0.46
            xs = []
            for _ in range(cnt):
                x += (h if prev is None else prev + RES_GAP + h)
                prev = h
                xs.append(g(x))
            terms = []
            for xc in xs:
                if self.dry:
                    terms.append(((0, y0 - 2.05, 0, 0), (0, 0, 0, y0 + lb + 2.05)))
                else:
                    terms.append(d.res_hpo(xc, y0, lb, w))
            ytop = max(ytop, y0 + lb)
            # series joins: piece k's far end to piece k+1's, alternating top and bottom
            fl = flip.get(n, False)
            end_a = "t" if fl else "b"
            for k in range(cnt - 1):
                far = ("t" if end_a == "b" else "b") if k % 2 == 0 else end_a
                if not self.dry:
                    if far == "t":
                        ya = min(terms[k][1][3], terms[k + 1][1][3])
                        d.rect("m1", xs[k] - 0.125, ya - 0.4, xs[k + 1] + 0.125, ya)
                    else:
                        ya = max(terms[k][0][1], terms[k + 1][0][1])
                        d.rect("m1", xs[k] - 0.125, ya, xs[k + 1] + 0.125, ya + 0.4)
            # pins: a at piece 0's near end, b at the last piece's free end
            b_end = end_a if cnt % 2 == 0 else ("t" if end_a == "b" else "b")
            for net, xc, end, tm in ((a, xs[0], end_a, terms[0]), (b, xs[-1], b_end, terms[-1])):
                if end == "b":
                    self.pin(ch_b, net, xc, tm[0][1])
                else:
                    self.pin(ch_t, net, xc, tm[1][3])
        return ytop + 2.5

    # ------------------------------------------------------------ MIM rows
    def mim_row(self, y, kind, names, ch_b, ch_t):
        """MIMs side by side on one met3 bottom plate (VSS), which runs out to the VSS
        trunks. Tabs up: capm tops aligned, each top plate's met4 tab rises to a via
        stack 1.6 um above the plate, then met1 to its track. Tabs down: the mirror."""
        d = self.d
        sizes = [self.dev[n][2] for n in names]
        hmax = max(sizes)
        if kind == "mimup":
            yc_lo = y + 0.5          # plate (capm - 0.2) 0.3 above the row start
            ycap_top = yc_lo + 0.2 + hmax
            ys = [ycap_top - s for s in sizes]
            y_stack = ycap_top + 0.2 + 1.4
        else:
            y_stack = y + 0.4
            yc_lo = y_stack + 0.6 + 1.4 + 0.2 - 0.2
            ys = [yc_lo + 0.2 for s in sizes]
        x = X0
        for n, s, yc in zip(names, sizes, ys):
            top = self.dev[n][5][0]
            xm = x + s / 2
            if not self.dry:
                m4 = d.mim(x, yc, s, s)
                if kind == "mimup":
                    d.rect("m4", xm - 0.5, m4[3] - 0.5, xm + 0.5, y_stack + 0.6)
                    d.via14(xm - 0.3, y_stack, xm + 0.3, y_stack + 0.6)
                else:
                    d.rect("m4", xm - 0.5, y_stack, xm + 0.5, m4[1] + 0.5)
                    d.via14(xm - 0.3, y_stack, xm + 0.3, y_stack + 0.6)
            if kind == "mimup":
                self.pin(ch_t, top, xm, y_stack + 0.6)
            else:
                self.pin(ch_b, top, xm, y_stack)
            x += s + MIM_GAP
        if kind == "mimup":
            py0, py1 = yc_lo - 0.2, ycap_top + 0.2
            yend = y_stack + 0.6 + 0.5
        else:
            py0, py1 = yc_lo, yc_lo + 0.2 + hmax + 0.2
            yend = py1 + 0.3
        if not self.dry:
            xl, xr = self.pwr_x["VSS"]
            d.rect("m3", xl - PWR_W / 2, py0, xr + PWR_W / 2, py1)
        self.mim_plates.append((py0, py1))
        return yend

    # ------------------------------------------------------------ trunks and tracks
    def assign_trunks(self):
        """One met3 trunk for each net that meets more than one channel, placed at the
        free x nearest the median of its terminals; trunks whose channel spans overlap
        keep TRUNK_GAP apart."""
        chans = {}
        xs = {}
        for ci, ch in enumerate(self.channels):
            for net, x, _ in ch["pins"]:
                chans.setdefault(net, set()).add(ci)
                xs.setdefault(net, []).append(x)
        self.trunk = {}
        taken = []   # (c_lo, c_hi, x_lo, x_hi)
        order = sorted((n for n in chans if len(chans[n]) > 1 and n not in ("VDD", "VSS")),
                       key=lambda n: -(max(chans[n]) - min(chans[n])))
        for net in order:
            lo, hi = min(chans[net]), max(chans[net])
            v = sorted(xs[net])
            want = v[len(v) // 2]
            h = hw(net)
            best = None
            for k in range(0, 4000):
                for s in (1, -1):
                    x = g(want + s * k * 0.05)
                    if x - h < 0.3 or x + h > self.W - 0.3:
                        continue
                    ok = True
                    for (a, b, xa, xb) in taken:
                        if a <= hi and lo <= b and x - h - TRUNK_GAP < xb and xa < x + h + TRUNK_GAP:
                            ok = False
                            break
                    if ok:
                        best = x
                        break
                if best is not None:
                    break
            if best is None:
                raise SystemExit("no room for the trunk of %s" % net)
            self.trunk[net] = best
            taken.append((lo, hi, best - h, best + h))
        self.chans = chans

    def pack_tracks(self):
        """Left-edge packing of each channel's nets into met2 track rows."""
        for ci, ch in enumerate(self.channels):
            span = {}
            for net, x, _ in ch["pins"]:
                lo, hi = span.get(net, (x, x))
                span[net] = (min(lo, x), max(hi, x))
            for net in list(span):
                lo, hi = span[net]
                if net in self.trunk:
                    lo, hi = min(lo, self.trunk[net]), max(hi, self.trunk[net])
                if net in self.pwr_x:
                    lo, hi = self.pwr_x[net][0], self.pwr_x[net][1]
                span[net] = (lo, hi)
            rows = []   # [end_x, [nets]]
            for net in sorted(span, key=lambda n: span[n][0]):
                lo, hi = span[net]
                lo, hi = lo - self.ext(net), hi + self.ext(net)
                for r in rows:
                    if r[0] + TRACK_GAP + 0.1 < lo:
                        r[0] = hi
                        r[1].append(net)
                        break
                else:
                    rows.append([hi, [net]])
            y = 0.3
            tr = {}
            for r in rows:
                h = max(hw(n) for n in r[1])
                for n in r[1]:
                    tr[n] = (y + h, span[n])
                y += 2 * h + TRACK_GAP
            ch["tracks"] = tr
            ch["height"] = max(y - TRACK_GAP + 0.3, 0.6)

    def ext(self, net):
        """How far a track runs past its outermost terminal or trunk centre."""
        return PWR_W / 2 if net in self.pwr_x else max(0.16, hw(net))

    def draw_wiring(self):
        d = self.d
        ylo, yhi = {}, {}
        for ch in self.channels:
            for net, (yr, (lo, hi)) in ch["tracks"].items():
                y = ch["y0"] + yr
                h = hw(net)
                d.rect("m2", lo - self.ext(net), y - h, hi + self.ext(net), y + h)
                ch["tracks"][net] = (yr, (lo, hi), y)
                for x in ([self.trunk[net]] if net in self.trunk else []):
                    d.via23(x - hw(net), y - h, x + hw(net), y + h)
                for x in self.pwr_x.get(net, []):
                    d.via23(x - PWR_W / 2, y - h, x + PWR_W / 2, y + h)
                ylo[net] = min(ylo.get(net, y), y)
                yhi[net] = max(yhi.get(net, y), y)
            for net, x, yf in ch["pins"]:
                y = ch["tracks"][net][2]
                h = hw(net)
                d.rect("m1", x - 0.115, min(yf, y - h), x + 0.115, max(yf, y + h))
                d.via12(x - 0.16, y - h, x + 0.16, y + h)
            # two terminals of one net in neighbouring columns: one met1 box over both vias
            # (0.44 um apart their via boxes would stand 0.12 um apart)
            by_net = {}
            for net, x, _ in ch["pins"]:
                by_net.setdefault(net, []).append(x)
            for net, xs_ in by_net.items():
                xs_ = sorted(set(xs_))
                y = ch["tracks"][net][2]
                for xa, xb in zip(xs_, xs_[1:]):
                    if xb - xa < 0.47:
                        d.rect("m1", xa - 0.16, y - hw(net), xb + 0.16, y + hw(net))
        for net, x in self.trunk.items():
            h = hw(net)
            y1, y2 = ylo[net] - h, yhi[net] + h
            d.rect("m3", x - h, y1, x + h, max(y2, y1 + 0.6))
        # power trunks over the whole height
        bb = self.top.dbbox()
        for net, xs_ in self.pwr_x.items():
            for x in xs_:
                d.rect("m3", x - PWR_W / 2, bb.bottom, x + PWR_W / 2, bb.top)
        self.ylo, self.yhi = ylo, yhi

    def draw_labels(self):
        d = self.d
        for net in PORTS + INNER_LABELS:
            if net in self.pwr_x:
                x = self.pwr_x[net][0]
                d.label("m3", net, x, (self.top.dbbox().bottom + self.top.dbbox().top) / 2)
                continue
            for ch in self.channels:
                if net in ch["tracks"]:
                    yr, (lo, hi), y = ch["tracks"][net]
                    d.label("m2", net, (lo + hi) / 2, y)
                    break
            else:
                raise SystemExit("no track to label %s" % net)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gamlo_bias.gds"
    Block().build(out)


if __name__ == "__main__":
    main()
