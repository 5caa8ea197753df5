* Wire loads on the core nets until the core is drawn

* Each load is C = length * (width * area cap + 2 * fringe cap), with the kit's extraction figures
* (aF/um^2, aF/um): Metal2 18.2 and 34.8, Metal3 12.0 and 31.4, Metal4 8.9 and 29.1, Metal5 7.1 and 27.5.
.subckt wire_loads vss rf_in ls tank fo rf_out vg1 vg4
xw_rf_in rf_in vss cparasitic c=6.7f                  ; Metal5, 4 um wide, 80 um from the pad
xw_ls ls vss cparasitic c=5.0f                        ; Metal5, 4 um wide, 60 um
xw_tank tank vss cparasitic c=9.4f                    ; Metal4, 4 um wide, 100 um over the bank
xw_fo fo vss cparasitic c=5.9f                        ; Metal3, 3 um wide, 60 um to Cout and Cdet
xw_rf_out rf_out vss cparasitic c=6.7f                ; Metal5, 4 um wide, 80 um to the pad
xw_vg1 vg1 vss cparasitic c=7.9f                      ; Metal2, 0.5 um wide, 100 um from the bias
xw_vg4 vg4 vss cparasitic c=6.3f                      ; Metal2, 0.5 um wide, 80 um from the bias
.ends wire_loads
