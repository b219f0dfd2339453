* array_top, extracted by Magic
C0 wl14 vss 1e-15
C1 pre_b vss 1e-15
C2 active vss 1e-15
C3 xword14_miss0 vss 1e-15
C4 xword14_miss1 vss 1e-15
C5 xword14_miss2 vss 1e-15
C6 bl0 vss 1e-15
C7 bl1 vss 1e-15
C8 bl2 vss 1e-15
C9 bl3 vss 1e-15
C10 bl4 vss 1e-15
C11 bl5 vss 1e-15
C12 bl6 vss 1e-15
C13 bl7 vss 1e-15
C14 bl8 vss 1e-15
C15 bl9 vss 1e-15
C16 bl10 vss 1e-15
C17 bl11 vss 1e-15
C18 bl12 vss 1e-15
C19 bl13 vss 1e-15
C20 bl14 vss 1e-15
C21 bl15 vss 1e-15
C22 blb0 vss 1e-15
C23 blb1 vss 1e-15
C24 blb2 vss 1e-15
C25 blb3 vss 1e-15
C26 blb4 vss 1e-15
C27 blb5 vss 1e-15
C28 blb6 vss 1e-15
C29 blb7 vss 1e-15
C30 blb8 vss 1e-15
C31 blb9 vss 1e-15
C32 blb10 vss 1e-15
C33 blb11 vss 1e-15
C34 blb12 vss 1e-15
C35 blb13 vss 1e-15
C36 blb14 vss 1e-15
C37 blb15 vss 1e-15
C38 sl0 vss 1e-15
C39 sl1 vss 1e-15
C40 sl2 vss 1e-15
C41 sl3 vss 1e-15
C42 sl4 vss 1e-15
C43 sl5 vss 1e-15
C44 sl6 vss 1e-15
C45 sl7 vss 1e-15
C46 sl8 vss 1e-15
C47 sl9 vss 1e-15
C48 sl10 vss 1e-15
C49 sl11 vss 1e-15
C50 sl12 vss 1e-15
C51 sl13 vss 1e-15
C52 sl14 vss 1e-15
C53 sl15 vss 1e-15
C54 slb0 vss 1e-15
C55 slb1 vss 1e-15
C56 slb2 vss 1e-15
C57 slb3 vss 1e-15
C58 slb4 vss 1e-15
C59 slb5 vss 1e-15
C60 slb6 vss 1e-15
C61 slb7 vss 1e-15
C62 slb8 vss 1e-15
C63 slb9 vss 1e-15
C64 slb10 vss 1e-15
C65 slb11 vss 1e-15
C66 slb12 vss 1e-15
C67 slb13 vss 1e-15
C68 slb14 vss 1e-15
C69 slb15 vss 1e-15
Cm1 sl3 xword14_xbit3_mid_1 0.8e-15
Cm2 sl3 xword13_xbit3_mid_1 0.7e-15
Cm3 active xreplica_en_b 0.3e-15
.ends
