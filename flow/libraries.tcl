# asap7 RVT NLDM libraries of one process corner, as the platform lists them

proc bustar_libraries {platform process} {
    set folder $platform/lib/NLDM
    set libraries {}
    foreach name {AO_RVT_%s_nldm_211120.lib.gz INVBUF_RVT_%s_nldm_220122.lib.gz
                  OA_RVT_%s_nldm_211120.lib.gz SIMPLE_RVT_%s_nldm_211120.lib.gz
                  SEQ_RVT_%s_nldm_220123.lib} {
        set library $folder/asap7sc7p5t_[format $name $process]
        if {![file exists $library]} {
            error "missing library $library"
        }
        lappend libraries $library
    }
    return $libraries
}
