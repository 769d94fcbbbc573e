# Random jitter budget

NOISE_RUN := build/signoff/aramdll.sim.noise/spec/noise/ss_hot

.PHONY: noise-ss-hot noise-plot

# Run the noise bench at the corner of its row
noise-ss-hot:
	signoff sim signoff/aramdll.toml noise --corner ss_hot

# Redraw doc/phase_noise.png from that run
noise-plot: noise-ss-hot
	$(PYTHON) bench/noise.py --budget $(NOISE_RUN)/budget.json --plot doc/phase_noise.png
