# Stub drawing script that draws a size the parameter file lacks

bonsize::drawable extrakey {access_w {0.15 4.00} driver_w {0.15 2.00}}
