kind = "analog"

[[spec]]
name = "vga_ampm"
figure = "vga.ampm_deg"
max = 1.0
unit = "deg"
about = "AM-PM of the VGA alone"
