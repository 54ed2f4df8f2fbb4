# Device characterisation
package require Tcl 8.6
package provide charz 0.1

namespace eval charz {
    variable here [file dirname [file normalize [info script]]]

    # devices: model polarity and shortest length
    variable devices {
        nfet_01v8      {polarity n lmin_um 0.15}
        pfet_01v8      {polarity p lmin_um 0.15}
        pfet_01v8_lvt  {polarity p lmin_um 0.35}
    }

    # sweep grid shared by every deck
    variable grid {
        width_um        10
        lengths_um      {0.15 0.25 0.35 0.5 0.6 0.8 1 2 4 8}
        vds_v           {0.2 0.5 1.2}
        vgs_sweep_v     {-0.2 0.025}
        noise_vds_v     {0.5 1.2}
        noise_vgs_v     {0.1 0.05}
        noise_decades   {100 1e8}
        temps_c         {-20 27 85}
    }
}

foreach part {corners decks wrdata tables passives run plot} {
    source [file join $charz::here $part.tcl]
}
unset part
