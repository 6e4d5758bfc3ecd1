# ==========================================================================
# ota2.tcl    drawn ota2 core with CMFB
# ==========================================================================

# --------------------------------------------------------------------------
# Device sizes
# --------------------------------------------------------------------------
#   device   model           w      l     nf  units  drain   gate    source
set devices {
    mbias    pfet_01v8_lvt   10     4     1   1      ibias   ibias   vdd
    mtail    pfet_01v8_lvt   10     4     4   1      tail    ibias   vdd
    mnfeed   pfet_01v8_lvt   10     4     1   1      nref    ibias   vdd
    min1     pfet_01v8_lvt   6      2     1   4      outn    inp     tail
    min2     pfet_01v8_lvt   6      2     1   4      outp    inn     tail
    dpair    pfet_01v8_lvt   6      2     1   4      tail    tail    tail
    mnref    nfet_01v8       3      8     1   1      nref    nref    vss
    mcs1     nfet_01v8       3      8     1   2      outn    ctrl    vss
    mcs2     nfet_01v8       3      8     1   2      outp    ctrl    vss
    dload    nfet_01v8       3      8     1   1      vss     vss     vss
    mdio1    nfet_01v8       0.5    8     1   1      outn    outn    vss
    mdio2    nfet_01v8       0.5    8     1   1      outp    outp    vss
    mcross1  nfet_01v8       0.5    8     1   1      outn    outp    vss
    mcross2  nfet_01v8       0.5    8     1   1      outp    outn    vss
    msw1     nfet_01v8_lvt   3      0.15  1   1      flyap   ph2     cmo
    msw2     nfet_01v8_lvt   3      0.15  1   1      flybp   ph2     nref
    msw3     nfet_01v8_lvt   3      0.15  1   1      flyan   ph2     cmo
    msw4     nfet_01v8_lvt   3      0.15  1   1      flybn   ph2     nref
    msw5n    nfet_01v8_lvt   0.6    0.15  1   1      flyap   ph1     outp
    msw6n    nfet_01v8_lvt   0.6    0.15  1   1      flyan   ph1     outn
    msw7     nfet_01v8_lvt   3      0.15  1   1      flybp   ph1     ctrl
    msw8     nfet_01v8_lvt   3      0.15  1   1      flybn   ph1     ctrl
    msw5p    pfet_01v8_lvt   1.2    0.35  1   1      flyap   ph1b    outp
    msw6p    pfet_01v8_lvt   1.2    0.35  1   1      flyan   ph1b    outn
}

#   capacitor  w      l      top     bottom
set capacitors {
    ccn        15.6   15.6   outn    ctrl
    cfn        15.6   15.6   flyan   flybn
    cfp        15.6   15.6   flyap   flybp
    ccp        15.6   15.6   outp    ctrl
}

# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------
# Rows from the top, as in ota1. The input pair is ABBA across rows pa and
# pb with a dummy at each end. The load current sources cross over rows nl1
# and nl2, where a dummy keeps the pitch of the reference. In row nl3 the
# diode units sit outside and the cross-coupled units inside, both pairs
# on the row's centre. The n half of the CMFB lies left of the centre line
# and the p half right, as its mirror image.

#   row   gates   bulk   units from left to right
set rows {
    pm    top     vdd    {mnfeed mbias mtail}
    pa    top     tail   {dpair min1 min2 min2 min1 dpair}
    pb    bottom  tail   {dpair min2 min1 min1 min2 dpair}
    nl1   top     vss    {mcs1 mnref mcs2}
    nl2   top     vss    {mcs2 dload mcs1}
    nl3   top     vss    {mdio1 mcross1 mcross2 mdio2}
    ns    top     vss    {msw8 msw4 msw6n msw3 msw1 msw5n msw2 msw7}
    ps    top     vdd    {msw6p msw5p}
    caps  top     -      {ccn cfn cfp ccp}
}

# Mirrored pairs, right net first and innermost first, and the ports
set pairs {outp   outn
           flyap  flyan
           flybp  flybn
           inn    inp}
set ports {inp inn outp outn cmo ibias ph1 ph2 ph1b ph2b vdd vss}

# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------
source layout/rows.tcl
draw_block ota2

# --------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------
select top cell
puts "ota2 bounding box [box size]"
file mkdir build/layout
gds write build/layout/ota2.gds
quit -noprompt
