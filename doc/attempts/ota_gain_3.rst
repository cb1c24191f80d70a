OTA gain, attempt 3: 20/20 um pair, 24/110 um mirror
=====================================================

A 20/20 um pair, deeper in weak inversion, over the same mirror gave 53.2 dB at slow_cold but
39.3 dB at fast_hot, -20 C, where its higher tail left the pass gate only 13 mV under the OTA's
output ceiling (``signoff sim`` runs of the ota and ldo_ac benches on that variant). The gain the
slow die needs and the ceiling the fast die needs pull the pair's size in opposite directions.
