namespace eval fm {
    variable sense
    array set sense {sns_w 1.26 keep_l 2}
}
