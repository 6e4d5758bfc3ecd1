# ==========================================================================
# ota1.tcl    drawn ota1 core with CMFB and trim array
# ==========================================================================

# --------------------------------------------------------------------------
# Device sizes
# --------------------------------------------------------------------------
#   device   model           w      l     nf  units  drain   gate    source
set devices {
    mbias    pfet_01v8_lvt   20     4     1   1      ibias   ibias   vdd
    mtail    pfet_01v8_lvt   20     4     12  1      tail    ibias   vdd
    mnfeed   pfet_01v8_lvt   20     4     1   1      nref    ibias   vdd
    mtfeed   pfet_01v8_lvt   3.3    4     1   1      tref    ibias   vdd
    min1     pfet_01v8_lvt   20     4     3   4      outn    inp     tail
    min2     pfet_01v8_lvt   20     4     3   4      outp    inn     tail
    dpair    pfet_01v8_lvt   20     4     1   4      tail    tail    tail
    mnref    nfet_01v8       12     16    1   1      nref    nref    vss
    mcsf1    nfet_01v8       15     16    1   2      outn    nref    vss
    mcsf2    nfet_01v8       15     16    1   2      outp    nref    vss
    mcsc1    nfet_01v8       9      8     1   2      outn    ctrl    vss
    mcsc2    nfet_01v8       9      8     1   2      outp    ctrl    vss
    mdio1    nfet_01v8       0.5    8     1   2      outn    outn    vss
    mdio2    nfet_01v8       0.5    8     1   2      outp    outp    vss
    mcross1  nfet_01v8       0.5    8     1   3      outn    outp    vss
    mcross2  nfet_01v8       0.5    8     1   3      outp    outn    vss
    mtref    nfet_01v8       1      8     4   4      tref    tref    vss
    mt0      nfet_01v8       1      8     1   1      sink0   tref    vss
    mt1      nfet_01v8       1      8     1   2      sink1   tref    vss
    mt2      nfet_01v8       1      8     1   4      sink2   tref    vss
    mt3      nfet_01v8       1      8     2   4      sink3   tref    vss
    mt4      nfet_01v8       1      8     4   4      sink4   tref    vss
    dtrim    nfet_01v8       1      8     1   1      vss     vss     vss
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
    mst0p    nfet_01v8_lvt   0.42   0.5   1   1      outp    trim0   sink0
    mst0n    nfet_01v8_lvt   0.42   0.5   1   1      outn    trimb0  sink0
    mst1p    nfet_01v8_lvt   0.42   0.5   1   1      outp    trim1   sink1
    mst1n    nfet_01v8_lvt   0.42   0.5   1   1      outn    trimb1  sink1
    mst2p    nfet_01v8_lvt   0.42   0.5   1   1      outp    trim2   sink2
    mst2n    nfet_01v8_lvt   0.42   0.5   1   1      outn    trimb2  sink2
    mst3p    nfet_01v8_lvt   0.42   0.5   1   1      outp    trim3   sink3
    mst3n    nfet_01v8_lvt   0.42   0.5   1   1      outn    trimb3  sink3
    mst4p    nfet_01v8_lvt   0.84   0.5   1   1      outp    trim4   sink4
    mst4n    nfet_01v8_lvt   0.84   0.5   1   1      outn    trimb4  sink4
    mit0p    pfet_01v8       0.84   0.15  1   1      trimb0  trim0   vdd
    mit0n    nfet_01v8       0.42   0.15  1   1      trimb0  trim0   vss
    mit1p    pfet_01v8       0.84   0.15  1   1      trimb1  trim1   vdd
    mit1n    nfet_01v8       0.42   0.15  1   1      trimb1  trim1   vss
    mit2p    pfet_01v8       0.84   0.15  1   1      trimb2  trim2   vdd
    mit2n    nfet_01v8       0.42   0.15  1   1      trimb2  trim2   vss
    mit3p    pfet_01v8       0.84   0.15  1   1      trimb3  trim3   vdd
    mit3n    nfet_01v8       0.42   0.15  1   1      trimb3  trim3   vss
    mit4p    pfet_01v8       0.84   0.15  1   1      trimb4  trim4   vdd
    mit4n    nfet_01v8       0.42   0.15  1   1      trimb4  trim4   vss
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
# Rows from the top. Gates leave a row on one side and the strips and the
# guard ring on the other, each to horizontal metal2 tracks in the channel
# there. The input pair is ABBA across rows pa and pb. In row nl3 the
# cross-coupled and diode units of each output share one centroid, so that
# alpha holds under a gradient. LVT and standard devices sit in separate
# groups because their implants may not abut.
#
# The p and n halves are mirror images about the centre line. Rows pa and
# pb mirror each other with p and n exchanged. Rows nl1 and nl2 stay
# common-centroid, with the outputs' outer units exchanged between them so
# that both outputs' tracks are equally long. In the switch rows and the
# capacitor row the n half of the CMFB and of the trim steering lies left
# of the line and the p half right. The trim inverters have a row of their
# own, and the code nets get trunks on both sides like the clocks, so that
# no clock or code track runs along one half alone.

#   row   gates   bulk   units from left to right
set rows {
    pm    top     vdd    {mtfeed mnfeed mbias mtail}
    pa    top     tail   {dpair min1 min2 min2 min1 dpair}
    pb    bottom  tail   {dpair min2 min1 min1 min2 dpair}
    nl1   top     vss    {mcsf1 mcsf2 mnref mcsf2 mcsf1}
    nl2   top     vss    {mcsc2 mcsc1 mcsc1 mcsc2}
    nl3   top     vss    {mcross1 mcross2 mdio1 mdio2 mcross1 mcross2
                          mdio1 mdio2 mcross1 mcross2}
    t1    top     vss    {mtref mt4 mt3 mt2 mt1}
    t2    top     vss    {mt1 mt2 mt3 mt4 mtref}
    t3    top     vss    {mtref mt4 mt3 mt2 mt0}
    t4    top     vss    {dtrim mt2 mt3 mt4 mtref}
    ns    top     vss    {msw8 msw4 msw6n msw3
                          mst4n mst3n mst2n mst1n mst0n mst0p mst1p mst2p mst3p mst4p
                          msw1 msw5n msw2 msw7}
    ni    top     vss    {mit0n mit1n mit2n mit3n mit4n}
    ps    top     vdd    {msw6p gap mit0p mit1p mit2p mit3p mit4p gap msw5p}
    caps  top     -      {ccn cfn cfp ccp}
}

# Mirrored pairs, right net first and innermost first, and the ports
set pairs {outp   outn
           flyap  flyan
           flybp  flybn
           inn    inp}
set ports {inp inn outp outn cmo ibias ph1 ph2 ph1b ph2b
           trim0 trim1 trim2 trim3 trim4 vdd vss}

# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------
source layout/rows.tcl
draw_block ota1

# --------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------
select top cell
puts "ota1 bounding box [box size]"
file mkdir build/layout
gds write build/layout/ota1.gds
quit -noprompt
