# Elvos

CONFIG := signoff/elvos.toml
RTL := build/elvos_combiner.vvp
GDS := build/layout/integ1.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all build model model-sweep plots test track track-doubled track-levels settle crossings tester-offset signoff layout layout-png clean

all: build

# combiner for the co-simulation
build: $(RTL)

$(RTL): rtl/elvos_combiner.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# real-number model
model: build/model/elvos_model.vvp

build/model/elvos_model.vvp: model/elvos_model.sv model/elvos_model_tb.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ model/elvos_model.sv model/elvos_model_tb.sv

# model SNDR against input level at the worst sample of the last sign-off run, outside CI
model-sweep: model
	tclsh benches/model_sweep.tcl build/signoff/elvos/spec/model build/model_sweep

# datasheet curves from the last sign-off run and the sweep, at the slow corner
SPEC := build/signoff/elvos/spec
plots:
	python3 doc/plots.py --stab $(SPEC)/stab1/slow --settle build/signoff/integ1/spec/settle/slow \
		--spectrum build/model_sweep/spectrum.txt --sweep build/model_sweep/sndr_level.txt --out doc

# measurement code and the model
test:
	tclsh tests/run.tcl

# tracking at typical, the main job
track: build
	signoff sim $(CONFIG) track --corner tt

# tracking with the reference impedance doubled
track-doubled: build
	ELVOS_REF_OHMS=20 signoff sim $(CONFIG) track --corner tt --out build/signoff/track_doubled

# tracking at nine DC levels across the range at typical, outside CI;
# build/signoff/track_levels/spec/table.md has the figures
LEVELS := -0.8,-0.6,-0.4,-0.2,0,0.2,0.4,0.501187,0.8
# runs at once; each tracking run is one ngspice thread
LEVEL_JOBS ?= 5
track-levels: build layout
	signoff sim $(CONFIG) track --corner tt --at level=$(LEVELS) -j $(LEVEL_JOBS) --out build/signoff/track_levels

# first integrator layout, with EXTBlock added over the rppd bars after Magic
layout:
	rm -f $(GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integ1.tcl < /dev/null
	test -s $(GDS)
	$(PYTHON_EXE) layout/extblock.py $(GDS)

# picture of the layout for the documents
layout-png: layout
	klayout -zz -rd gds=$(GDS) -rd png=doc/integ1_layout.png -r layout/png.py

settle:
	signoff sim $(CONFIG) settle

# each block's shortest bench at the crossings, outside CI; build/signoff/crossings/spec/table.md has the figures
CROSSINGS := ss_hot,ff_cold,ff_hot_low,ss_bcs,ff_wcs
crossings: build layout
	signoff sim benches/crossings.toml settle phases stab1 stab2 startup --corner $(CROSSINGS) -j 4 --out build/signoff/crossings

# the tester's offset from Y against the offset bench's, two seeds at typical, outside CI;
# build/signoff/tester/spec/table.md has the figures
tester-offset: build layout
	signoff sim benches/tester.toml tester --corner tt --samples 2 -j 2 --out build/signoff/tester

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
