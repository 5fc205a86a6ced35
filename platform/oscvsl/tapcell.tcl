# tap_1 at the template's distance, and at both ends of every row
tapcell -distance $::env(OSCVSL_TAP_DISTANCE) -tapcell_master tap_1 -endcap_master tap_1
