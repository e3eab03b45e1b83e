# SKY130 periphery rules (um)

namespace eval twindle {
    variable rule
    array set rule {
        grid        0.005

        difftap.1   0.150
        difftap.2   0.420
        difftap.3   0.270
        difftap.8   0.180
        difftap.9   0.340
        difftap.10  0.180
        difftap.11  0.130

        nwell.1     0.840
        nwell.2a    1.270

        poly.1a     0.150
        poly.2      0.210
        poly.4      0.075
        poly.7      0.250
        poly.8      0.130

        licon.1     0.170
        licon.2     0.170
        licon.5a    0.040
        licon.5c    0.060
        licon.7     0.120
        licon.8     0.050
        licon.8a    0.080
        licon.9     0.110
        licon.11    0.055
        licon.14    0.190

        li.1        0.170
        li.3        0.170
        li.5        0.080
        li.6        0.0561

        mcon.1      0.170
        mcon.2      0.190
        met1.1      0.140
        met1.2      0.140
        met1.4      0.030
        met1.5      0.060
        met1.6      0.083
        poly.5      0.055

        via.1a      0.150
        via.2       0.170
        via.4a      0.055
        via.5a      0.085
        met2.1      0.140
        met2.2      0.140
        met2.4      0.055
        met2.5      0.085
        met2.6      0.0676

        licon.15       0.100
        hvtp.4      0.360
        nsdm.2      0.380
        nsdm.5a     0.125
        psdm.2      0.380
        psdm.5a     0.125
        nsd.10b     0.07011
        psd.10b     0.07011
    }

    # Library row plan (um), and the count of met1 tracks every input reaches
    variable row
    array set row {
        height          2.040
        site            0.460
        rail_width      0.480
        rail_li_half    0.085
        ndiff_bottom    0.235
        ndiff_top       0.655
        pcont_bottom    0.845
        pcont_top       1.015
        nwell_bottom    1.000
        nwell_overhang  0.190
        nsdm_top        0.990
        psdm_bottom     1.125
        pdiff_bottom    1.250
        pdiff_top       1.805
        npc_bottom      0.745
        npc_top         1.115
        strip           0.190
        tap_width       0.410
        tap_height      0.190
        ptap_bottom     0.315
        ntap_bottom     1.535
        met1_offset     0.170
        met1_pitch      0.340
        met2_offset     0.230
        met2_pitch      0.460
        input_tracks    2
    }
}
