# ----------------------------------------------------------------------------
# garbled.toml : template with a broken section header and string
# ----------------------------------------------------------------------------
[site
name          = "AtvornSite
width         = 0.48
track_pitch   = 0.42
height        = 6.72
