# ---------------------------------------------------------------------------
# edge_tracks.tcl    vertical tracks of the column edge blocks
# ---------------------------------------------------------------------------
# Sourced after pixel_tracks.tcl by the blocks below the pixels, stacked from
# the bottom as bias, current_dac and then the rest of the column edge. Every
# line that runs between these blocks does so on metal 2 at the x below (um
# from the cell's west edge), so that blocks and columns abut. A block draws
# only its own nets; the other tracks stay free of metal 2 over its height.

# x and width of each edge track, beside the pixel's column lines
array set edge {
    code0  {1.0   0.3}
    code1  {1.8   0.3}
    code2  {2.6   0.3}
    code3  {4.4   0.3}
    code4  {5.2   0.3}
    code5  {6.0   0.3}
    vddl   {8.2   0.4}
    ntail  {10.6  0.3}
    pre_hb {11.4  0.3}
    rep    {12.2  0.3}
    nbias  {13.0  0.3}
    ncasc  {13.8  0.3}
    iref   {16.25 0.3}
}
