# Magic batch script: read each cell's GDS and save it as a .mag
# Cells and folders come from the environment, since Magic takes no script arguments.

set gds_dir $::env(GCS_GDS_DIR)
set mag_dir $::env(GCS_MAG_DIR)

gds readonly false
gds rescale false

foreach cell $::env(GCS_CELLS) {
    gds read [file join $gds_dir $cell.gds]
    load $cell
    save [file join $mag_dir $cell.mag]
}

quit -noprompt
