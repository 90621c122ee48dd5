set out [pwd]

foreach cell $::env(LEAKWATCH_CELLS) {
    # An uncaught error would still end Magic with status 0, so every step is caught
    # and the run exits with status 1 naming the cell.
    if {[catch {
        load $cell

        # The .ext files must land in the run folder and never beside the kit's mag
        # views, so the path is set for every cell and `extract do local` is not used.
        extract path $out
        extract all

        # Junction areas and perimeters, every capacitor, no resistance
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice -p $out -o $out/$cell.spice $cell
    } message]} {
        puts stderr "extract.tcl: $cell failed: $message"
        exit 1
    }
}

quit -noprompt
