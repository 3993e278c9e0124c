# Chexel: build, sign-off run, product tests and review runs

PYTHON ?= python3
# Python with the klayout module, for the drawn core
PYTHON_EXE ?= python3
COSIM := build/cosim/chexel_cosim.so
RTL := rtl/chexel_control.sv

.PHONY: all build layout layout-png signoff test review count conv256 quantizer-draw crossed bitstreams clean

all: layout signoff

build: $(COSIM)

# vlnggen names the library after its first .v argument
build/cosim/%.so: rtl/%.v $(RTL)
	mkdir -p build/cosim/$*
	cd build/cosim/$* && ngspice -b vlnggen ../../../rtl/$*.v ../../../$(RTL) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	mv build/cosim/$*/$*.so $@

GDS := build/gds/integrator_ota.gds build/gds/integrator_dac.gds build/gds/bias.gds

layout: $(GDS)

# one run of the script writes every cell
$(GDS) &: layout/core.py
	$(PYTHON_EXE) layout/core.py

# doc/integrator_ota_layout.png and doc/integrator_dac_layout.png, committed with this generator
layout-png: layout
	$(PYTHON_EXE) layout/render.py

signoff: build
	signoff run signoff/chexel.toml

build/tb_control: tests/rtl/tb_control.sv $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ tests/rtl/tb_control.sv $(RTL)

test: build/tb_control
	@$(PYTHON) tests/summary.py "vvp -n build/tb_control" "$(PYTHON) tests/test_measures.py"

review: build
	$(PYTHON) benches/review.py

# outside CI: solver cost of an 8-cycle run at three corners, the whole 256-cycle conversion, and
# a second mismatch draw of the quantizer bench
count: build
	for corner in typical slow_cold fast_cold; do signoff sim signoff/chexel.toml conv_start --corner $$corner; done

conv256: build
	signoff sim signoff/chexel.toml conv256_long --corner typical

# the quantizer bench's forty samples from a second draw of the mismatch (seeds 20001 to 20040)
quantizer-draw:
	signoff sim signoff/chexel.toml quantizer --corner slow_cold --samples 40 --seed 2 --out build/signoff/quantizer_draw
	$(PYTHON) benches/threshold_spread.py build/signoff/quantizer_draw

crossed:
	signoff sim benches/crossed.toml ota adder noise quantizer startup review_clock review_bootstrap -j 2

bitstreams:
	$(PYTHON) tests/cases/make_bitstreams.py

clean:
	rm -rf build
