"""SG13G2 layer numbers (kit layer map, libs.tech/klayout/tech/sg13g2.map) and the
few design-rule values (nm) our drawn primitives are built from.  The rule names
are the kit DRC deck's (SG13G2_os_layout_rules.pdf, rule_decks/*.drc)."""

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "prBoundary": (189, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}

# Values in nm (DBU = 1 nm).
CNT = 160          # Cnt.a contact size
CNT_SP = 180       # Cnt.b contact space
ACT_ENC_CNT = 70   # Cnt.c
POLY_ENC_CNT = 70  # Cnt.d
CNT_POLY = 110     # Cnt.f  contact on Activ to GatPoly
PCNT_ACT = 140     # Cnt.e  contact on GatPoly to Activ
POLY_ACT = 70      # Gat.d
POLY_ENDCAP = 180  # Gat.c
POLY_SP = 180      # Gat.b
ACT_SP = 210       # Act.b
ACT_MIN_W = 150    # Act.a
M1_SP = 180        # M1.b
M1_ENDCAP = 50     # M1.c1
M1_AREA_SIDE = 300 # sqrt(M1.d 0.09 um^2)
VIA1 = 190         # V1.a
V1_ENC = 10        # V1.c
V1_ENDCAP = 50     # V1.c1
M2_W = 200         # M2.a
M2_SP = 210        # M2.b
M2_ENC_V1 = 5      # M2.c
PSD_ENC_ACT = 180  # pSD.c
PSD_ENC_PGATE = 300  # pSD.i
PSD_SP_NGATE = 300   # pSD.j
PSD_ENC_PTAP = 30    # pSD.c1
PSD_SP_NTAP = 30     # pSD.d1
NW_ENC_PACT = 310    # NW.c
NW_SP_NACT = 310     # NW.d
NW_ENC_NTAP = 240    # NW.e
