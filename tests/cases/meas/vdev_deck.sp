* Device-voltage test deck
.include vdev_cells.spice
vsup vdd 0 1.8
xvco vdd 0 ap an vco
.end
