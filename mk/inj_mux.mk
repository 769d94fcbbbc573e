# Injection window and detector benches

INJ_MUX_CORNERS ?= tt,ss_hot,ff_cold

.PHONY: inj_mux-window bbpd-offset

# Run the window bench at each corner, one run at a time
inj_mux-window:
	signoff sim signoff/aramdll.toml window --corner $(INJ_MUX_CORNERS) -j 1 --out build/inj_mux/window

# Run the detector offset bench at each corner, one run at a time
bbpd-offset:
	signoff sim signoff/aramdll.toml bbpd --corner $(INJ_MUX_CORNERS) -j 1 --out build/inj_mux/bbpd
