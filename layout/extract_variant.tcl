# The drawn delay line extracted by Magic at one of the kit's wiring variants, capacitance only.
# Run from an empty folder with VARIANT (hrhc, lrlc, ...), GDS and NETLIST set (make dcdl-wiring).

crashbackups stop
if {[catch {
    drc off
    gds read $::env(GDS)
    if {[cellname list exists dcdl] eq 0} { error "no cell dcdl in $::env(GDS)" }

    # Flattened as signoff's extraction is, so the coupling between cells is found the same way.
    # The drawn cell gives up its name to keep .subckt dcdl.
    load dcdl
    cellname rename dcdl dcdl_drawn
    flatten dcdl
    load dcdl
    select top cell

    extract style ngspice($::env(VARIANT))
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o magic.spice

    # Signoff gives every extracted device pre_layout=0, which takes the kit's estimate of the
    # layout's own fringe and overlap out of the model; these devices must be the same.
    set in [open magic.spice]
    set text [read $in]
    close $in
    regsub -all {\n\+ ?} $text { } text
    set out [open $::env(NETLIST) w]
    set devices 0
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^X\S* (\S+ ){4}sg13_lv_[np]mos } $line]} {
            append line " pre_layout=0"
            incr devices
        }
        puts $out $line
    }
    close $out
    if {$devices == 0} { error "no transistor in the extraction" }
    puts "DEVICES $devices"
} problem]} {
    puts "Error: $problem"
    quit -noprompt
}
puts "DCDL VARIANT EXTRACTED"
quit -noprompt
