* header_garbled.lib    hv library header whose nmos L range reads "to"
* Maximum drain-source voltage:         3.3
* Valid range for model:                L = (0.45 to 10)um   nmos
*                                       L = (0.40 - 10)um   pmos
*                                       W = (0.30 - 10)um
*
