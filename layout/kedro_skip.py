#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# kedro_skip.py  Drawn KEDRO pulse-skip gate, written as GDS
# -----------------------------------------------------------------------------

import statistics

from drawing import (
    NWELL, DIFF, TAP, POLY, NPC, NSDM, PSDM, LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4,
    Sketch,
)

HVTP = (78, 44)

# =============================================================================
# Dimensions (um)
# =============================================================================

STRIPE      = 0.36    # source or drain between gates, one contact column
GAP         = 0.30    # diffusion to diffusion between islands
POLY_END    = 0.15    # gate poly past the diffusion, far end
STEM_W      = 0.50    # poly from a long gate to its contact
TAP_W       = 0.50    # rail tap strips
TRACK       = 0.14    # m2 signal track width
SHIELD      = 0.14    # m2 rail track width
TRACK_STEP  = 0.46
TRACK_END   = 0.20    # m2 track past its outermost via
TRACK_GAP   = 0.40    # end to end on one track
RAIL_CLEAR  = 0.56    # rail centre to the nearest track
OUTER_CLEAR = 0.30    # outer track to the row
ROW_CLEAR   = 0.60    # row to the nearest middle track
RISER       = 0.33    # m4 riser width
RISER_STEP  = 0.66
PAD         = 0.32    # m1 at every contact and via
SDM_OVER    = 0.125   # implant past diffusion
WELL_OVER   = 0.40    # n-well past p-diffusion
HVT_OVER    = 0.18    # hvt implant past p-diffusion
EDGE        = 2.20    # block edge to the first island, holding the rail risers

# =============================================================================
# Nets
# =============================================================================

RAILS = {"VDD", "VSS"}

# Clock nets run on their own tracks with a rail track on either side, and
# their risers between two grounded risers, because the capacitors hold the
# storage and kick-capped nodes to 2.02 to 2.04 V at fast_hot, just under
# their rating.
CLOCKS = {"CLK", "CD1", "CD2", "CKB", "CK", "GCLK", "GCLK2", "GCLKB", "GCLK2B"}

# These rise through several bands, so each keeps an empty column on either
# side of its riser and has its grounded risers one column further out.
LONG_CLOCKS = {"CK", "CKB", "GCLK", "GCLK2"}

# Latch storage nodes are held only by their weak keepers, and multiplexer
# outputs are driven only through pass gates, so the tracks and riser
# columns beside theirs are left empty. Wiring of 20 um beside another
# signal lifted H2X to 2.12 V at fast_hot. PUMP and PUMPB get the same,
# because in neighbouring riser columns PUMPB lifted PUMP to 2.08 V when REQ
# fell, and PUMPB beside QLX lifted it to 2.055 V.
STORAGE = {"LX", "HX", "QLX", "QHX", "RLX", "RHX", "SLX", "SHX", "L2X", "H2X"}
QUIET = STORAGE | {"M", "M2", "QM", "RM", "SM", "PUMP", "PUMPB"}

# CK and CKB move in opposite directions, so their middle-channel tracks,
# which run the length of a band, are kept apart
APART = {frozenset(("CK", "CKB"))}

PORTS = ["CLK", "EN", "REQ", "GCLK", "GCLK2"]

# =============================================================================
# Devices
# =============================================================================

# Each entry is one diffusion with vertical gates: (slot, device, width,
# length, stripe nets, gate nets), with the schematic's nets. The length is
# one value, or one for each gate. Wide devices are drawn as parallel
# fingers, which LVS merges. Entries of one slot share their left edge, the
# NMOS in the lower row and the PMOS in the upper one, and a gate of the same
# net and length at the same place in both runs through the middle channel on
# one poly line. Each band is a row pair, and every second band is mirrored,
# so neighbouring bands share a rail.

CLOCK_AND_GCLK = [
    # clock delay and buffer
    ("delay",    "n",   0.42, 0.50, ["CD1", "VSS", "CD2"], ["CLK", "CD1"]),
    ("delay",    "hvt", 1.00, 0.50, ["CD1", "VDD", "CD2"], ["CLK", "CD1"]),
    ("cd2_cap",  "n",   1.00, 1.00, ["VSS", "VSS"], ["CD2"]),
    ("cd2_cap",  "p",   1.00, 1.00, ["VDD", "VDD"], ["PS"]),
    ("buffer",   "n",   0.42, 0.15, ["CKB", "VSS", "CKB", "VSS", "CK", "VSS", "CK"],
                                    ["CD2", "CD2", "CD2", "CKB", "CKB", "CKB"]),
    ("buffer",   "p",   1.00, 0.15, ["CKB", "VDD", "CKB", "VDD", "CK", "VDD", "CK"],
                                    ["CD2", "CD2", "CD2", "CKB", "CKB", "CKB"]),
    ("cd2_capp", "p",   1.00, 0.50, ["VDD", "VDD"], ["CD2"]),

    # next-state select
    ("gn",       "n",   0.42, 0.15, ["VSS", "GN"], ["GCLK"]),
    ("gn",       "p",   1.00, 0.15, ["VDD", "GN"], ["GCLK"]),
    ("select",   "n",   0.42, 0.15, ["GCLK", "D", "GN"], ["PUMP", "PUMPB"]),
    ("select",   "p",   1.00, 0.15, ["GN", "D", "GCLK"], ["PUMP", "PUMPB"]),
    ("d_cap",    "n",   1.00, 0.50, ["VSS", "VSS"], ["D"]),

    # latches
    ("latch_in", "n",   0.42, 0.15, ["LX", "D", "HX"], ["CKB", "CK"]),
    ("latch_in", "p",   1.00, 0.15, ["HX", "D", "LX"], ["CKB", "CK"]),
    ("l_out",    "n",   0.42, 0.15, ["LY", "VSS", "LK"], ["LX", "LY"]),
    ("l_out",    "hvt", 1.00, 0.15, ["LY", "VDD"], ["LX"]),
    ("l_keep",   "n",   0.42, 2.00, ["LX", "LK"], ["VDD"]),
    ("l_keep",   "p",   1.00, 0.15, ["VDD", "LK"], ["LY"]),
    ("l_cap",    "n",   1.00, 0.90, ["VSS", "VSS"], ["LX"]),
    ("l_cap",    "hvt", 0.42, 1.00, ["LX", "LK"], ["VSS"]),
    ("h_out",    "n",   0.42, 0.15, ["HY", "VSS", "HK"], ["HX", "HY"]),
    ("h_out",    "hvt", 1.00, 0.15, ["HY", "VDD"], ["HX"]),
    ("h_keep",   "n",   0.42, 2.00, ["HX", "HK"], ["VDD"]),
    ("h_keep",   "p",   1.00, 0.15, ["VDD", "HK"], ["HY"]),
    ("h_cap",    "n",   1.00, 1.10, ["VSS", "VSS"], ["HX"]),
    ("h_cap",    "hvt", 0.42, 1.00, ["HX", "HK"], ["VSS"]),

    # multiplexer and Schmitt trigger
    ("mux",      "n",   0.42, 0.15, ["LY", "M", "HY"], ["CK", "CKB"]),
    ("mux",      "p",   0.42, 0.15, ["HY", "M", "LY"], ["CK", "CKB"]),
    ("m_cap",    "n",   0.50, 0.75, ["VSS", "VSS"], ["M"]),
    ("schmitt",  "n",   0.42, 0.15, ["VSS", "SN", "GCLKB"], ["M", "M"]),
    ("schmitt",  "p",   1.00, 0.15, ["VDD", "SP", "GCLKB"], ["M", "M"]),
    ("feedback", "n",   0.42, 0.15, ["SN", "VDD"], ["GCLKB"]),
    ("feedback", "p",   1.00, 0.15, ["SP", "VSS"], ["GCLKB"]),
    ("sp_cap",   "n",   1.00, 1.20, ["VSS", "VSS", "VSS"], ["SP", "SP"]),
    ("sp_cap",   "p",   1.00, 1.00, ["VDD", "VDD"], ["GCLKB"]),
    ("gb_cap",   "n",   0.75, 1.10, ["VSS", "VSS", "VSS"], ["GCLKB", "GCLKB"]),
    ("gb_cap",   "p",   0.75, 1.00, ["VDD", "VDD", "VDD"], ["SN", "SN"]),

    # driver
    ("driver",   "n",   0.42, 0.15, ["VSS", "GCLK", "VSS"], ["GCLKB", "GCLKB"]),
    ("driver",   "p",   1.00, 0.15, ["VDD", "GCLK", "VDD"], ["GCLKB", "GCLKB"]),
]

PREVIOUS_AND_TOGGLE = [
    # EN_PUMP and ENB
    ("enable",   "n",   0.42, 0.15, ["ENB", "VSS", "PUMP"], ["EN", "PUMPB"]),
    ("enable",   "p",   1.00, 0.15, ["ENB", "VDD", "PUMP"], ["EN", "PUMPB"]),
    ("request",  "n",   0.42, 0.15, ["VSS", "PS", "PUMPB"], ["EN", "REQ"]),
    ("request",  "p",   1.00, 0.15, ["VDD", "PUMPB", "VDD"], ["EN", "REQ"]),
    ("ps_pull",  "hvt", 0.42, 0.15, ["PS", "VDD"], ["EN"]),

    # GCLK before the last edge, with the hold gates
    ("q_in",     "n",   0.42, 0.15, ["QLX", "GN", "QHX", "GN", "QLX"], ["CKB", "CK", "ENB", "ENB"]),
    ("q_in",     "p",   1.00, 0.15, ["QHX", "GN", "QLX", "GN", "QHX"], ["CKB", "CK", "EN", "EN"]),
    ("ql_out",   "n",   0.42, 0.15, ["QLY", "VSS", "QLK"], ["QLX", "QLY"]),
    ("ql_out",   "hvt", 1.00, 0.15, ["QLY", "VDD"], ["QLX"]),
    ("ql_keep",  "n",   0.42, 2.00, ["QLX", "QLK"], ["VDD"]),
    ("ql_keep",  "p",   1.00, 0.15, ["VDD", "QLK"], ["QLY"]),
    ("ql_cap",   "n",   1.00, 0.90, ["VSS", "VSS"], ["QLX"]),
    ("ql_cap",   "hvt", 0.42, 1.00, ["QLX", "QLK"], ["VSS"]),
    ("qh_out",   "n",   0.42, 0.15, ["QHY", "VSS", "QHK"], ["QHX", "QHY"]),
    ("qh_out",   "hvt", 1.00, 0.15, ["QHY", "VDD"], ["QHX"]),
    ("qh_keep",  "n",   0.42, 2.00, ["QHX", "QHK"], ["VDD"]),
    ("qh_keep",  "p",   1.00, 0.15, ["VDD", "QHK"], ["QHY"]),
    ("qh_cap",   "n",   1.00, 0.90, ["VSS", "VSS"], ["QHX"]),
    ("qh_cap",   "hvt", 0.42, 1.00, ["QHX", "QHK"], ["VSS"]),
    ("q_mux",    "n",   0.42, 0.15, ["QLY", "QM", "QHY"], ["CK", "CKB"]),
    ("q_mux",    "p",   0.42, 0.15, ["QHY", "QM", "QLY"], ["CK", "CKB"]),
    ("qm_cap",   "n",   1.00, 0.80, ["VSS", "VSS"], ["QM"]),
    ("q_out",    "n",   0.42, 0.15, ["QB", "VSS", "QA"], ["QM", "QB"]),
    ("q_out",    "hvt", 1.00, 0.15, ["QB", "VDD", "QA"], ["QM", "QB"]),

    # toggle at the last edge
    ("xor",      "n",   0.42, 0.15, ["GN", "T", "GCLK"], ["QA", "QB"]),
    ("xor",      "p",   0.42, 0.15, ["GCLK", "T", "GN"], ["QA", "QB"]),
    ("t_out",    "n",   0.42, 0.15, ["TB", "VSS", "TA"], ["T", "TB"]),
    ("t_out",    "hvt", 1.00, 0.15, ["TB", "VDD", "TA"], ["T", "TB"]),
    ("t_cap",    "n",   1.00, 0.50, ["VSS", "VSS", "VSS", "VSS"], ["QA", "T", "TA"]),
    ("tb_cap",   "n",   0.50, 0.50, ["VSS", "VSS", "VSS"], ["QB", "TB"]),

    # toggles at the last three edges, first part
    ("qr_gate",  "n",   0.42, 0.15, ["VSS", "QR", "TA"], ["RB", "RA"]),
    ("qr_gate",  "p",   1.00, 0.15, ["QR", "TA"], ["RB"]),
    ("qr_cap",   "n",   1.00, 0.80, ["VSS", "VSS"], ["QR"]),
    ("qr_out",   "n",   0.42, 0.15, ["QRB", "VSS", "QRA"], ["QR", "QRB"]),
    ("qr_out",   "hvt", 1.00, 0.15, ["QRB", "VDD", "QRA"], ["QR", "QRB"]),
    ("qrb_cap",  "n",   0.50, 0.50, ["VSS", "VSS"], ["QRB"]),
    ("qra_cap",  "n",   1.00, 0.50, ["VSS", "VSS"], ["QRA"]),
]

TWO_AND_THREE_BACK = [
    # toggle two edges back
    ("r_in",     "n",   0.42, 0.15, ["RLX", "TB", "RHX"], ["CKB", "CK"]),
    ("r_in",     "p",   1.00, 0.15, ["RHX", "TB", "RLX"], ["CKB", "CK"]),
    ("r_set",    "n",   1.00, 0.90, ["VSS", "VSS", "VSS"], ["RLX", "RHX"]),
    ("r_set",    "hvt", 1.00, 0.15, ["RLX", "VDD", "RHX"], ["EN", "EN"]),
    ("rl_out",   "n",   0.42, 0.15, ["RLY", "VSS", "RLK"], ["RLX", "RLY"]),
    ("rl_out",   "hvt", 1.00, 0.15, ["RLY", "VDD"], ["RLX"]),
    ("rl_keep",  "n",   0.42, 2.00, ["RLX", "RLK"], ["VDD"]),
    ("rl_keep",  "p",   1.00, 0.15, ["VDD", "RLK"], ["RLY"]),
    ("rl_back",  "n",   1.00, 0.80, ["VSS", "VSS"], ["RM"]),
    ("rl_back",  "hvt", 0.42, 1.00, ["RLX", "RLK"], ["VSS"]),
    ("rh_out",   "n",   0.42, 0.15, ["RHY", "VSS", "RHK"], ["RHX", "RHY"]),
    ("rh_out",   "hvt", 1.00, 0.15, ["RHY", "VDD"], ["RHX"]),
    ("rh_keep",  "n",   0.42, 2.00, ["RHX", "RHK"], ["VDD"]),
    ("rh_keep",  "p",   1.00, 0.15, ["VDD", "RHK"], ["RHY"]),
    ("rh_back",  "n",   0.50, 0.50, ["VSS", "VSS"], ["RB"]),
    ("rh_back",  "hvt", 0.42, 1.00, ["RHX", "RHK"], ["VSS"]),
    ("r_mux",    "n",   0.42, 0.15, ["RLY", "RM", "RHY"], ["CK", "CKB"]),
    ("r_mux",    "p",   0.42, 0.15, ["RHY", "RM", "RLY"], ["CK", "CKB"]),
    ("r_out",    "n",   0.42, 0.15, ["RB", "VSS", "RA"], ["RM", "RB"]),
    ("r_out",    "hvt", 1.00, 0.15, ["RB", "VDD", "RA"], ["RM", "RB"]),
    ("r_cap",    "n",   1.00, 0.50, ["VSS", "VSS"], ["RA"]),
    ("sc",       "n",   0.42, 0.15, ["VSS", "SC"], ["RA"]),
    ("sc",       "hvt", 1.00, 0.15, ["VDD", "SC"], ["RA"]),

    # toggle three edges back
    ("s_in",     "n",   0.42, 0.15, ["SLX", "SC", "SHX"], ["CKB", "CK"]),
    ("s_in",     "p",   1.00, 0.15, ["SHX", "SC", "SLX"], ["CKB", "CK"]),
    ("s_set",    "n",   1.00, 0.90, ["VSS", "VSS", "VSS"], ["SLX", "SHX"]),
    ("s_set",    "hvt", 1.00, 0.15, ["SLX", "VDD", "SHX"], ["EN", "EN"]),
    ("sl_out",   "n",   0.42, 0.15, ["SLY", "VSS", "SLK"], ["SLX", "SLY"]),
    ("sl_out",   "hvt", 1.00, 0.15, ["SLY", "VDD"], ["SLX"]),
    ("sl_keep",  "n",   0.42, 2.00, ["SLX", "SLK"], ["VDD"]),
    ("sl_keep",  "p",   1.00, 0.15, ["VDD", "SLK"], ["SLY"]),
    ("sl_back",  "n",   1.00, 0.80, ["VSS", "VSS"], ["SM"]),
    ("sl_back",  "hvt", 0.42, 1.00, ["SLX", "SLK"], ["VSS"]),
    ("sh_out",   "n",   0.42, 0.15, ["SHY", "VSS", "SHK"], ["SHX", "SHY"]),
    ("sh_out",   "hvt", 1.00, 0.15, ["SHY", "VDD"], ["SHX"]),
    ("sh_keep",  "n",   0.42, 2.00, ["SHX", "SHK"], ["VDD"]),
    ("sh_keep",  "p",   1.00, 0.15, ["VDD", "SHK"], ["SHY"]),
    ("sh_back",  "n",   0.50, 0.50, ["VSS", "VSS"], ["SB"]),
    ("sh_back",  "hvt", 0.42, 1.00, ["SHX", "SHK"], ["VSS"]),
    ("s_mux",    "n",   0.42, 0.15, ["SLY", "SM", "SHY"], ["CK", "CKB"]),
    ("s_mux",    "p",   0.42, 0.15, ["SHY", "SM", "SLY"], ["CK", "CKB"]),
    ("s_out",    "n",   0.42, 0.15, ["SB", "VSS", "SA"], ["SM", "SB"]),
    ("s_out",    "hvt", 1.00, 0.15, ["SB", "VDD", "SA"], ["SM", "SB"]),
    ("s_cap",    "n",   1.00, 0.50, ["VSS", "VSS"], ["SA"]),
]

GCLK2 = [
    # toggles at the last three edges, second part
    ("and",      "n",   0.42, 0.15, ["VSS", "AND", "QRA"], ["SB", "SA"]),
    ("and",      "p",   1.00, 0.15, ["AND", "QRA"], ["SB"]),
    ("a_out",    "n",   0.42, 0.15, ["AB", "VSS", "AA"], ["AND", "AB"]),
    ("a_out",    "hvt", 1.00, 0.15, ["AB", "VDD", "AA"], ["AND", "AB"]),
    ("a_cap",    "n",   1.00, 0.50, ["VSS", "VSS", "VSS"], ["AND", "AA"]),
    ("ab_cap",   "n",   0.50, 0.50, ["VSS", "VSS"], ["AB"]),

    # next-state select, AND stage
    ("g2n",      "n",   0.42, 0.15, ["VSS", "G2N"], ["GCLK2"]),
    ("g2n",      "p",   1.00, 0.15, ["VDD", "G2N"], ["GCLK2"]),
    ("e2",       "n",   0.42, 0.15, ["GCLK2", "E2", "G2N"], ["AA", "AB"]),
    ("e2",       "p",   1.00, 0.15, ["G2N", "E2", "GCLK2"], ["AA", "AB"]),

    # latches
    ("latch2",   "n",   0.42, 0.15, ["L2X", "D2", "H2X"], ["CKB", "CK"]),
    ("latch2",   "p",   1.00, 0.15, ["H2X", "D2", "L2X"], ["CKB", "CK"]),
    ("l2_out",   "n",   0.42, 0.15, ["L2Y", "VSS", "L2K"], ["L2X", "L2Y"]),
    ("l2_out",   "hvt", 1.00, 0.15, ["L2Y", "VDD"], ["L2X"]),
    ("l2_keep",  "n",   0.42, 2.00, ["L2X", "L2K"], ["VDD"]),
    ("l2_keep",  "p",   1.00, 0.15, ["VDD", "L2K"], ["L2Y"]),
    ("l2_cap",   "n",   1.00, 0.90, ["VSS", "VSS"], ["L2X"]),
    ("l2_cap",   "hvt", 0.42, 1.00, ["L2X", "L2K"], ["VSS"]),
    ("h2_out",   "n",   0.42, 0.15, ["H2Y", "VSS", "H2K"], ["H2X", "H2Y"]),
    ("h2_out",   "hvt", 1.00, 0.15, ["H2Y", "VDD"], ["H2X"]),
    ("h2_keep",  "n",   0.42, 2.00, ["H2X", "H2K"], ["VDD"]),
    ("h2_keep",  "p",   1.00, 0.15, ["VDD", "H2K"], ["H2Y"]),
    ("h2_cap",   "n",   1.00, 1.10, ["VSS", "VSS"], ["H2X"]),
    ("h2_cap",   "hvt", 0.42, 1.00, ["H2X", "H2K"], ["VSS"]),

    # multiplexer and Schmitt trigger
    ("mux2",     "n",   0.42, 0.15, ["L2Y", "M2", "H2Y"], ["CK", "CKB"]),
    ("mux2",     "p",   0.42, 0.15, ["H2Y", "M2", "L2Y"], ["CK", "CKB"]),
    ("m2_cap",   "n",   0.50, 0.75, ["VSS", "VSS"], ["M2"]),
    ("schmitt2", "n",   0.42, 0.15, ["VSS", "SN2", "GCLK2B"], ["M2", "M2"]),
    ("schmitt2", "p",   1.00, 0.15, ["VDD", "SP2", "GCLK2B"], ["M2", "M2"]),
    ("feedbk2",  "n",   0.42, 0.15, ["SN2", "VDD"], ["GCLK2B"]),
    ("feedbk2",  "p",   1.00, 0.15, ["SP2", "VSS"], ["GCLK2B"]),
    ("sp2_cap",  "n",   1.00, 1.20, ["VSS", "VSS", "VSS"], ["SP2", "SP2"]),
    ("sp2_cap",  "p",   1.00, 1.00, ["VDD", "VDD"], ["GCLK2B"]),
    ("gb2_cap",  "n",   0.75, 1.10, ["VSS", "VSS", "VSS"], ["GCLK2B", "GCLK2B"]),
    ("gb2_cap",  "p",   0.75, 1.00, ["VDD", "VDD", "VDD"], ["SN2", "SN2"]),

    # driver
    ("driver2",  "n",   0.42, 0.15, ["VSS", "GCLK2", "VSS"], ["GCLK2B", "GCLK2B"]),
    ("driver2",  "p",   1.00, 0.15, ["VDD", "GCLK2", "VDD"], ["GCLK2B", "GCLK2B"]),

    # next-state select, request stage
    # It lands at the left end, near the PUMP and PUMPB risers, because with
    # a longer request path a REQ edge 0.5 ns ahead of CLK at slow_cold leaves
    # the latches close to metastable.
    ("select2",  "n",   0.42, 0.15, ["E2", "D2", "G2N"], ["PUMP", "PUMPB"]),
    ("select2",  "p",   1.00, 0.15, ["G2N", "D2", "E2"], ["PUMP", "PUMPB"]),
    ("d2_cap",   "n",   1.00, 0.50, ["VSS", "VSS", "VSS"], ["E2", "D2"]),
]

# The GCLK2 band is placed right to left, which puts its AND stage beside
# the right-hand ends of the bands that feed it.
BANDS = [CLOCK_AND_GCLK, PREVIOUS_AND_TOGGLE, TWO_AND_THREE_BACK, GCLK2[::-1]]


# =============================================================================
# Placement
# =============================================================================

class Island:
    def __init__(self, band, entry, x0):
        self.slot, self.kind, self.width, length, self.stripes, self.gates = entry
        assert len(self.stripes) == len(self.gates) + 1, self.slot
        self.band = band
        self.row = "n" if self.kind == "n" else "p"
        self.lengths = list(length) if isinstance(length, (list, tuple)) else [length] * len(self.gates)
        self.x0 = x0
        self.stripe_xs = [x0 + STRIPE / 2]
        self.gate_xs = []
        for gate_length in self.lengths:
            self.gate_xs.append(self.stripe_xs[-1] + STRIPE / 2 + gate_length / 2)
            self.stripe_xs.append(self.gate_xs[-1] + gate_length / 2 + STRIPE / 2)
        self.x1 = self.stripe_xs[-1] + STRIPE / 2


def stem(length):
    return min(length, STEM_W)


def pad_width(length):
    return max(stem(length), 0.27)


islands = []
slots = []
core_right = 0.0
for band, entries in enumerate(BANDS):
    x = 0.0
    index = 0
    while index < len(entries):
        members = [entries[index]]
        while index + len(members) < len(entries) and entries[index + len(members)][0] == members[0][0]:
            members.append(entries[index + len(members)])
        index += len(members)
        slot = [Island(band, entry, x) for entry in members]
        assert len(slot) <= 2 and len({island.row for island in slot}) == len(slot), members[0][0]
        islands += slot
        slots.append(slot)
        x = max(island.x1 for island in slot) + GAP
    core_right = max(core_right, x - GAP)

# =============================================================================
# Pins
# =============================================================================

# Channels of a band, bottom to top with its NMOS row below: the NMOS outer
# channel, the middle channel and the PMOS outer channel. Each holds sets of
# tracks: "sig" and "clk" in the outer channels, and "lower", "clk" and
# "upper" in the middle, where lower takes NMOS gates and upper PMOS gates.
pins = {}
through = []           # (band, net, x, p island)
wrong_rail = []        # (island, stripe index): VDD on an NMOS or VSS on a PMOS


def pin(band, channel, kind, net, x):
    pins.setdefault((band, channel, kind), {}).setdefault(net, []).append(x)


for slot in slots:
    by_row = {island.row: island for island in slot}
    n_island, p_island = by_row.get("n"), by_row.get("p")
    paired = set()
    if n_island and p_island:
        for k, (x, length, net) in enumerate(zip(n_island.gate_xs, n_island.lengths, n_island.gates)):
            for j, (xp, length_p, net_p) in enumerate(zip(p_island.gate_xs, p_island.lengths, p_island.gates)):
                if abs(x - xp) < 1e-6 and length == length_p and net == net_p and net not in RAILS:
                    through.append((n_island.band, net, x, p_island))
                    paired.add(("n", k))
                    paired.add(("p", j))
        for k, (x, length, net) in enumerate(zip(n_island.gate_xs, n_island.lengths, n_island.gates)):
            for j, (xp, length_p, net_p) in enumerate(zip(p_island.gate_xs, p_island.lengths, p_island.gates)):
                if ("n", k) in paired or ("p", j) in paired or net not in CLOCKS or net_p not in CLOCKS:
                    continue
                reach = (pad_width(length) + pad_width(length_p)) / 2 + 0.3
                assert abs(x - xp) >= reach, f"clock gates {net} and {net_p} meet in slot {n_island.slot}"

    for island in slot:
        band, row = island.band, island.row
        outer = "nout" if row == "n" else "pout"
        own_rail = "VSS" if row == "n" else "VDD"
        for k, (net, x) in enumerate(zip(island.stripes, island.stripe_xs)):
            if net == own_rail:
                continue
            if net in RAILS:
                wrong_rail.append((island, k))
                continue
            pin(band, outer, "clk" if net in CLOCKS else "sig", net, x)
        for k, (net, x) in enumerate(zip(island.gates, island.gate_xs)):
            if (row, k) in paired:
                continue
            if net in RAILS:
                continue
            if net in CLOCKS:
                pin(band, "mid", "clk", net, x)
            else:
                pin(band, "mid", "lower" if row == "n" else "upper", net, x)

# A gate that runs through takes the track its net already has in the
# middle channel, else the emptier set.
through_kind = {}
through_top = {}
for band, net, x, p_island in sorted(through, key=lambda item: (item[0], item[2])):
    if net in CLOCKS:
        kind = "clk"
    elif net in pins.get((band, "mid", "upper"), {}):
        kind = "upper"
    elif net in pins.get((band, "mid", "lower"), {}):
        kind = "lower"
    else:
        counts = {kind: len(pins.get((band, "mid", kind), {})) for kind in ("lower", "upper")}
        kind = min(counts, key=lambda kind: (counts[kind], kind))
    through_kind[(band, x)] = kind
    through_top[(band, x)] = p_island.width
    pin(band, "mid", kind, net, x)

# =============================================================================
# Risers
# =============================================================================

# Levels count the channels bottom to top over the whole block, so two risers
# can share a column where their levels do not meet.
ORDER = ["nout", "mid", "pout"]


def upright(band):
    return band % 2 == 0


def level(band, channel):
    index = ORDER.index(channel)
    return 3 * band + (index if upright(band) else 2 - index)


def band_levels(low, high):
    return 3 * (low // 3), 3 * (high // 3) + 2


net_sets = {}
for (band, channel, kind), nets in pins.items():
    for net, xs in nets.items():
        net_sets.setdefault(net, []).append(((band, channel, kind), xs))

columns = [0.3 + k * RISER_STEP for k in range(int((core_right - 0.3) / RISER_STEP) + 1)]
occupied = [[] for _ in columns]      # (low level, high level, shield or not)


def column_free(k, low, high, shields_allowed=False):
    if not 0 <= k < len(columns):
        return False
    return all(high < other_low or other_high < low or (shields_allowed and shield)
               for other_low, other_high, shield in occupied[k])


riser_x = {}
shield_risers = []     # (x, low level, high level)
wanted = []
for net, sets in net_sets.items():
    if len(sets) < 2:
        continue
    levels = [level(band, channel) for (band, channel, kind), xs in sets]
    xs = sorted(x for _, group in sets for x in group)
    wanted.append((net, min(levels), max(levels), statistics.median(xs)))

# clock risers first, as each takes a grounded column on either side
wanted.sort(key=lambda item: (item[0] not in CLOCKS, item[1] - item[2], item[3]))
for net, low, high, target in wanted:
    order = sorted(range(len(columns)), key=lambda k: (abs(columns[k] - target), k))
    if net in CLOCKS:
        outer_low, outer_high = band_levels(low, high)
        reach = 2 if net in LONG_CLOCKS else 1
        k = next(k for k in order
                 if all(column_free(side, outer_low, outer_high) for side in range(k - reach + 1, k + reach))
                 and column_free(k - reach, outer_low, outer_high, True)
                 and column_free(k + reach, outer_low, outer_high, True))
        for side in (k - reach, k + reach):
            if column_free(side, outer_low, outer_high):
                occupied[side].append((outer_low, outer_high, True))
                shield_risers.append((columns[side], outer_low, outer_high))
        for side in range(k - reach + 1, k + reach):
            occupied[side].append((outer_low, outer_high, False))
    elif net in QUIET:
        k = next(k for k in order if all(column_free(side, low, high) for side in (k - 1, k, k + 1)))
        for side in (k - 1, k, k + 1):
            occupied[side].append((low, high, False))
    else:
        k = next(k for k in order if column_free(k, low, high))
        occupied[k].append((low, high, False))
    riser_x[net] = columns[k]
    for (band, channel, kind), xs in net_sets[net]:
        xs.append(columns[k])

# =============================================================================
# Tracks
# =============================================================================


def assign(nets, apart):
    """Left-edge packing of a set's nets onto tracks; track 0 is nearest its row."""
    spans = {net: (min(xs) - TRACK_END, max(xs) + TRACK_END) for net, xs in nets.items()}
    used = {}
    tracks = {}

    def clash(index, net, start, end):
        if any(start < e + TRACK_GAP and s < end + TRACK_GAP for s, e, _ in used.get(index, [])):
            return True
        return any((net in QUIET or other in QUIET or frozenset((net, other)) in apart)
                   and start < e + TRACK_GAP and s < end + TRACK_GAP
                   for side in (index - 1, index + 1) for s, e, other in used.get(side, []))

    def beside(index, start, end):
        return sum(max(0.0, min(end, e) - max(start, s))
                   for side in (index - 1, index + 1) for s, e, _ in used.get(side, []))

    order = sorted(spans, key=lambda net: (spans[net], net))
    for net in order:
        start, end = spans[net]
        index = 0
        while clash(index, net, start, end):
            index += 1
        used.setdefault(index, []).append((start, end, net))
        tracks[net] = index

    # Repack within the same count, each net on the free track with the
    # least run beside other nets.
    width = max(tracks.values()) + 1
    first = dict(tracks)
    used.clear()
    for net in order:
        start, end = spans[net]
        free = [index for index in range(width) if not clash(index, net, start, end)]
        if not free:
            used.clear()
            return first, spans
        index = min(free, key=lambda index: (beside(index, start, end), index))
        used.setdefault(index, []).append((start, end, net))
        tracks[net] = index
    return tracks, spans


tracks = {key: assign(nets, APART if key[1] == "mid" else set()) for key, nets in pins.items()}


def count(band, channel, kind):
    found = tracks.get((band, channel, kind))
    return max(found[0].values()) + 1 if found else 0


# =============================================================================
# Floor plan of a band, from its VSS rail up
# =============================================================================

STRAP_VSS = core_right + 0.70
STRAP_VDD = core_right + 1.40
BLOCK_LEFT = -EDGE
BLOCK_RIGHT = STRAP_VDD + 0.80
RAIL_RISERS = {"VSS": -0.80, "VDD": -1.46}


class Band:
    def __init__(self, index):
        self.index = index
        self.track_y = {}
        self.shield_y = {}
        self.last = 0.0
        rows = {row: [island for island in islands if island.band == index and island.row == row]
                for row in ("n", "p")}

        # NMOS outer channel: clock tracks by the rail, a shield, signals
        self.cursor = RAIL_CLEAR
        if self.tracks("nout", "clk", False):
            self.shield("nout", "VSS")
        self.tracks("nout", "sig", True)
        self.n_low = self.last + OUTER_CLEAR
        self.n_top = self.n_low + max(island.width for island in rows["n"])

        # middle channel: lower, VDD, clocks, VSS, upper
        self.cursor = self.n_top + ROW_CLEAR
        self.tracks("mid", "lower", False)
        self.shield("mid", "VDD")
        self.tracks("mid", "clk", False)
        self.shield("mid", "VSS")
        self.tracks("mid", "upper", True)
        self.p_low = self.last + ROW_CLEAR
        self.p_high = self.p_low + max(island.width for island in rows["p"])

        # PMOS outer channel: signals, a shield, clock tracks by the rail
        self.cursor = self.p_high + OUTER_CLEAR
        self.tracks("pout", "sig", False)
        if count(index, "pout", "clk"):
            self.shield("pout", "VDD")
        self.tracks("pout", "clk", True)
        self.height = self.last + RAIL_CLEAR
        self.base = 0.0

    def tracks(self, channel, kind, reverse):
        """Stack a set's tracks upward; track 0 comes first unless reversed."""
        found = count(self.index, channel, kind)
        for net, k in tracks.get((self.index, channel, kind), ({}, {}))[0].items():
            self.track_y[(self.index, channel, kind, net)] = self.cursor + ((found - 1 - k) if reverse else k) * TRACK_STEP
        if found:
            self.last = self.cursor + (found - 1) * TRACK_STEP
            self.cursor += found * TRACK_STEP
        return found

    def shield(self, channel, net):
        self.shield_y[(channel, net)] = self.last = self.cursor
        self.cursor += TRACK_STEP

    def y(self, local):
        return self.base + local if upright(self.index) else self.base - local

    def box(self, layer, x0, y0, x1, y1):
        sketch.box(layer, x0, self.y(y0), x1, self.y(y1))

    def cuts(self, layer, x0, y0, x1, y1, size, pitch):
        low, high = sorted((self.y(y0), self.y(y1)))
        return sketch.cuts(layer, x0, low, x1, high, size, pitch)


bands = [Band(index) for index in range(len(BANDS))]
bottom = 0.0
for band in bands:
    band.base = bottom if upright(band.index) else bottom + band.height
    bottom += band.height

rails = []             # (net, y)
for band in bands:
    for net, local in (("VSS", 0.0), ("VDD", band.height)):
        if (net, band.y(local)) not in rails:
            rails.append((net, band.y(local)))

# =============================================================================
# Shapes
# =============================================================================

sketch = Sketch("kedro_skip")
box, cuts = sketch.box, sketch.cuts


pads = []


def pad(x0, y0, x1, y1):
    """m2 around a via on a narrow track, kept for joining close neighbours."""
    box(MET2, x0, y0, x1, y1)
    pads.append((x0, y0, x1, y1))


def via1(band, x, y):
    band.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    band.box(MET1, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    pad(x - 0.16, band.y(y) - 0.13, x + 0.16, band.y(y) + 0.13)


def via2(x, y):
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(x, y):
    """m3 landing between a via2 and an m4 riser."""
    box(MET3, x - 0.18, y - 0.34, x + 0.18, y + 0.34)
    box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def poly_contact(band, x, y, width):
    half = width / 2
    band.box(POLY, x - half, y - 0.165, x + half, y + 0.165)
    band.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    band.box(LI, x - 0.085, y - 0.185, x + 0.085, y + 0.185)
    band.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    via1(band, x, y)


def rail_tap(net, y):
    for layer in (TAP, LI, MET1):
        box(layer, BLOCK_LEFT, y - TAP_W / 2, BLOCK_RIGHT, y + TAP_W / 2)
    for layer in (LICON, MCON):
        cuts(layer, BLOCK_LEFT + 0.1, y - TAP_W / 2, BLOCK_RIGHT - 0.1, y + TAP_W / 2, 0.17, 0.5)
    implant = PSDM if net == "VSS" else NSDM
    box(implant, BLOCK_LEFT - SDM_OVER, y - TAP_W / 2 - SDM_OVER, BLOCK_RIGHT + SDM_OVER, y + TAP_W / 2 + SDM_OVER)


def rail_landing(x, y):
    """m3 down to an m1 rail at x."""
    box(MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    via2(x, y)
    box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def track_of(band, net, channel, kind):
    return band.track_y[(band.index, channel, kind, net)]


# =============================================================================
# Rows
# =============================================================================

def gate_target(band, island, k):
    """Middle-channel y of a gate's contact."""
    net, x = island.gates[k], island.gate_xs[k]
    if net in RAILS:
        return band.shield_y[("mid", net)]
    kind = through_kind.get((band.index, x))
    if kind is None:
        kind = "clk" if net in CLOCKS else ("lower" if island.row == "n" else "upper")
    return track_of(band, net, "mid", kind)


for island in islands:
    band = bands[island.band]
    n_row = island.row == "n"
    y0, y1 = (band.n_top - island.width, band.n_top) if n_row else (band.p_low, band.p_low + island.width)
    band.box(DIFF, island.x0, y0, island.x1, y1)

    # stripes: licon column on li, leaving on li, or inward on m1 for a wrong rail
    outer = "nout" if n_row else "pout"
    own_rail = "VSS" if n_row else "VDD"
    for k, (net, x) in enumerate(zip(island.stripes, island.stripe_xs)):
        area = band.cuts(LICON, x - 0.085, y0 + 0.2, x + 0.085, y1 - 0.2, 0.17, 0.34)
        low, high = sorted((area[1], area[3]))
        box(LI, x - 0.085, low - 0.09, x + 0.085, high + 0.09)

        # Stripes cross the outer channel on li, to which the tracks above
        # couple far less than to m1.
        if net == own_rail:
            band.box(LI, x - 0.085, (y0 + y1) / 2, x + 0.085, 0.0 if n_row else band.height)
            continue
        if net not in RAILS:
            target = track_of(band, net, outer, "clk" if net in CLOCKS else "sig")
            band.box(LI, x - 0.085, (y0 + y1) / 2, x + 0.085, target + (-0.1 if n_row else 0.1))
            band.box(MCON, x - 0.085, target - 0.085, x + 0.085, target + 0.085)
            via1(band, x, target)
            continue

        # wrong rail, inward on m1 to its shield
        local_end = (y1 - 0.2 - 0.085) if n_row else (y0 + 0.2 + 0.085)
        local_end = min(max(local_end, y0 + 0.125 + 0.085), y1 - 0.125 - 0.085)
        band.box(MCON, x - 0.085, local_end - 0.085, x + 0.085, local_end + 0.085)
        band.box(MET1, x - PAD / 2, local_end - 0.145, x + PAD / 2, local_end + 0.145)
        target = band.shield_y[("mid", net)]
        band.box(MET1, x - PAD / 2, local_end, x + PAD / 2, target)
        via1(band, x, target)

    # gates
    for k, (net, x, length) in enumerate(zip(island.gates, island.gate_xs, island.lengths)):
        kind = through_kind.get((band.index, x))
        if kind is not None and not n_row:
            continue
        target = gate_target(band, island, k)
        if kind is not None:
            top = band.p_low + through_top[(band.index, x)] + POLY_END
            band.box(POLY, x - length / 2, y0 - POLY_END, x + length / 2, top)
        else:
            # The poly contact sits at the first track's height, and li
            # climbs from there to the gate's track, against less capacitance
            # than a poly stem.
            far, near = (y0 - POLY_END, y1) if n_row else (y1 + POLY_END, y0)
            inward = 1 if n_row else -1
            landing = near + ROW_CLEAR * inward
            band.box(POLY, x - length / 2, far, x + length / 2, near + 0.2 * inward)
            band.box(POLY, x - stem(length) / 2, near, x + stem(length) / 2, landing - 0.165 * inward)
            if abs(target - landing) > 1e-6:
                half = pad_width(length) / 2
                band.box(POLY, x - half, landing - 0.165, x + half, landing + 0.165)
                band.box(LICON, x - 0.085, landing - 0.085, x + 0.085, landing + 0.085)
                band.box(LI, x - 0.085, landing - 0.185 * inward, x + 0.085, target + 0.085 * inward)
                band.box(MCON, x - 0.085, target - 0.085, x + 0.085, target + 0.085)
                via1(band, x, target)
                continue
        poly_contact(band, x, target, pad_width(length))

# Stubs from wrong rails pass beside the neighbouring gates, and the two
# gates of a slot may overlap, so their contacts must lie clear.
for island, k in wrong_rail:
    band = bands[island.band]
    x, net = island.stripe_xs[k], island.stripes[k]
    reach = sorted((band.shield_y[("mid", net)], band.n_top if island.row == "n" else band.p_low))
    for j, gate_x in enumerate(island.gate_xs):
        if abs(gate_x - x) < PAD + 0.14:
            y = gate_target(band, island, j)
            assert max(reach[0] - y, 0, y - reach[1]) >= PAD + 0.14 - 1e-6, island.slot

for slot in slots:
    if len(slot) < 2:
        continue
    n_island, p_island = sorted(slot, key=lambda island: island.row)
    band = bands[n_island.band]
    for k, (x, length) in enumerate(zip(n_island.gate_xs, n_island.lengths)):
        for j, (xp, length_p) in enumerate(zip(p_island.gate_xs, p_island.lengths)):
            if (band.index, x) in through_kind and abs(x - xp) < 1e-6:
                continue
            if abs(x - xp) < (pad_width(length) + pad_width(length_p)) / 2 + 0.21:
                rise = gate_target(band, p_island, j) - gate_target(band, n_island, k)
                assert rise >= 0.33 + 0.21 - 1e-6, f"gate contacts meet in slot {n_island.slot}"

# implants, wells and the nitride cut band, row by row
for band in bands:
    members = [island for island in islands if island.band == band.index]
    right = max(island.x1 for island in members)
    band.box(NSDM, -SDM_OVER, band.n_low - SDM_OVER, right + SDM_OVER, band.n_top + SDM_OVER)
    band.box(PSDM, -SDM_OVER, band.p_low - SDM_OVER, right + SDM_OVER, band.p_high + SDM_OVER)
    band.box(NPC, -0.2, band.n_top + 0.35, right + 0.2, band.p_low - 0.35)

    # one hvt implant over each run of neighbouring hvt islands
    runs = []
    for island in sorted((island for island in members if island.kind == "hvt"), key=lambda island: island.x0):
        if runs and island.x0 - runs[-1][1] - 2 * HVT_OVER < 0.38:
            runs[-1] = [runs[-1][0], island.x1, max(runs[-1][2], island.width)]
        else:
            runs.append([island.x0, island.x1, island.width])
    for x0, x1, width in runs:
        band.box(HVTP, x0 - HVT_OVER, band.p_low - HVT_OVER, x1 + HVT_OVER, band.p_low + width + HVT_OVER)

for net, y in rails:
    rail_tap(net, y)
    if net == "VDD":
        below = next(band for band in bands if upright(band.index) and abs(band.y(band.height) - y) < 1e-6)
        above = next(band for band in bands if not upright(band.index) and abs(band.y(band.height) - y) < 1e-6)
        box(NWELL, BLOCK_LEFT - WELL_OVER, below.y(below.p_low - WELL_OVER),
            BLOCK_RIGHT + WELL_OVER, above.y(above.p_low - WELL_OVER))

# =============================================================================
# Tracks, shields and straps
# =============================================================================

for (band_index, channel, kind), (assigned, spans) in tracks.items():
    band = bands[band_index]
    for net, (start, end) in spans.items():
        y = track_of(band, net, channel, kind)
        band.box(MET2, start, y - TRACK / 2, end, y + TRACK / 2)

# The tracks left empty beside a quiet net in an outer channel carry a
# piece of the row's rail wherever a rail stub crosses them, which keeps the
# nets two tracks away off the quiet net as well.
for (band_index, channel, kind), (assigned, spans) in tracks.items():
    if channel == "mid":
        continue
    band = bands[band_index]
    row = "n" if channel == "nout" else "p"
    rail = "VSS" if row == "n" else "VDD"
    stubs = sorted(x for island in islands if island.band == band_index and island.row == row
                   for net, x in zip(island.stripes, island.stripe_xs) if net == rail)
    for net in QUIET & set(assigned):
        start, end = spans[net]
        crossing = [x for x in stubs if start + 0.2 <= x <= end - 0.2]
        if not crossing:
            continue
        for side in (assigned[net] - 1, assigned[net] + 1):
            if 0 <= side < count(band_index, channel, kind):
                y = track_of(band, net, channel, kind) + (side - assigned[net]) * TRACK_STEP * (-1 if channel == "nout" else 1)
                band.box(MET2, start, y - SHIELD / 2, end, y + SHIELD / 2)
                for x in crossing:
                    band.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                    via1(band, x, y)

for band in bands:
    for (channel, net), y in band.shield_y.items():
        strap = STRAP_VSS if net == "VSS" else STRAP_VDD
        band.box(MET2, -0.3, y - SHIELD / 2, strap + TRACK_END, y + SHIELD / 2)
        via1(band, strap, y)
    for net, strap in (("VSS", STRAP_VSS), ("VDD", STRAP_VDD)):
        rail = 0.0 if net == "VSS" else band.height
        ends = [y for (channel, other), y in band.shield_y.items() if other == net] + [rail]
        band.box(MET1, strap - PAD / 2, min(ends), strap + PAD / 2, max(ends))

# =============================================================================
# Risers
# =============================================================================

for net, x in riser_x.items():
    ys = []
    for (band_index, channel, kind), xs in net_sets[net]:
        band = bands[band_index]
        ys.append(band.y(track_of(band, net, channel, kind)))
    box(MET4, x - RISER / 2, min(ys) - 0.18, x + RISER / 2, max(ys) + 0.18)
    for y in ys:
        via2(x, y)
        pad(x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        via3(x, y)

# grounded risers beside the clock risers, tied to every VSS rail they reach
for x, low, high in shield_risers:
    first, last = bands[low // 3], bands[high // 3]
    ends = [first.y(0.0), first.y(first.height), last.y(0.0), last.y(last.height)]
    bottom_y, top_y = min(ends), max(ends)
    grounded = [y for net, y in rails if net == "VSS"]
    reach = [0.2 if any(abs(y - end) < 1e-6 for y in grounded) else 0.0 for end in (bottom_y, top_y)]
    box(MET4, x - RISER / 2, bottom_y - reach[0], x + RISER / 2, top_y + reach[1])
    for net, y in rails:
        if net == "VSS" and bottom_y - 1e-6 <= y <= top_y + 1e-6:
            rail_landing(x, y)
            via3(x, y)

# Pads closer than a spacing along one track leave a notch, so fill it.
by_track = {}
for x0, y0, x1, y1 in pads:
    by_track.setdefault(round((y0 + y1) / 2, 3), []).append((x0, x1, y1 - y0))
for y, row in by_track.items():
    row.sort()
    for (x0, x1, height), (u0, u1, other) in zip(row, row[1:]):
        if x1 < u0 < x1 + 0.14:
            half = min(height, other) / 2
            box(MET2, x1, y - half, u0, y + half)

# rails of one net joined at the left edge
for net, x in RAIL_RISERS.items():
    ys = [y for other, y in rails if other == net]
    box(MET3, x - RISER / 2, min(ys) - 0.2, x + RISER / 2, max(ys) + 0.2)
    for y in ys:
        rail_landing(x, y)

# =============================================================================
# Ports and probed nets
# =============================================================================

named = set()
for (band_index, channel, kind), (assigned, spans) in sorted(tracks.items()):
    band = bands[band_index]
    for net, (start, end) in sorted(spans.items()):
        if net in named:
            continue
        named.add(net)
        x, y = start + TRACK_END, band.y(track_of(band, net, channel, kind))
        if net in PORTS:
            sketch.label(MET2, net, x, y, half=TRACK / 2)
        else:
            sketch.text(MET2, net, x, y)

for net in ("VDD", "VSS"):
    y = next(y for other, y in rails if other == net)
    sketch.label(MET1, net, BLOCK_LEFT + 0.4, y)

sketch.write()
