CONFIG := signoff/saar_sense.toml
PYTHON_EXE ?= /opt/eda/bin/python3
DRAWN := chopper aux_ota ripple_integrator aux_path
CORNER ?= tt_1v80_27
SEED ?= 7
RUN := build/signoff/saar_sense
CHANNEL_BENCHES := chop forced_offset transfer trim psrr bandwidth range supply stability startup noise swing

.PHONY: all sim trim test pytest signoff pending layout gds picture model-mc datasheet clean

all: test

sim: layout
	@mkdir -p build
	@for bench in $(CHANNEL_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) --out build/sim/$$bench > build/sim_$$bench.log 2>&1 \
			|| { echo "$$bench: signoff sim failed, see build/sim_$$bench.log"; exit 1; }; \
		python3 -m saar_sense.report build/sim/$$bench || exit 1; \
	done

trim: layout
	@mkdir -p build/trim
	@printf '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt_mm\n.option seed=$(SEED)\n.temp 27\n.param vdd=1.8\n' > build/trim/header.spice
	@cat spice/gain_network.spice spice/bias.spice spice/clock_driver.spice spice/correction_stage.spice \
		spice/main_stage.spice spice/output_stage.spice build/extracted/aux_path_merged.spice > build/trim/cells.spice
	SIGNOFF_HEADER=$$PWD/build/trim/header.spice SIGNOFF_NETLIST=$$PWD/build/trim/cells.spice SIGNOFF_DIR=build/trim \
		SIGNOFF_VCM=0 python3 -m saar_sense.trimbench

gds:
	$(PYTHON_EXE) layout/draw.py build/layout

layout: gds
	signoff run signoff/aux_path.toml --only drc,lvs
	signoff extract signoff/aux_path.toml $(DRAWN)
	python3 -m saar_sense.fingers build/extracted/aux_path.spice build/extracted/aux_path_merged.spice

picture: gds
	$(PYTHON_EXE) doc/picture.py build/layout/aux_path.gds doc/aux_path.png

test: pytest layout signoff pending

pytest:
	python3 -m pytest -q tests

# the datasheet names its run by this record, written after the run whatever its verdict
RUN_CHANNEL = mkdir -p build/signoff; rm -f $(RUN).run; \
	commit=$$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain)" || echo -dirty); \
	signoff run $(CONFIG); status=$$?; \
	printf 'commit = %s\ndate = %s\ncores = %s\n' "$$commit" "$$(date -u '+%Y-%m-%d %H:%M UTC')" "$$(nproc)" > $(RUN).run; \
	test $$status = 0

signoff:
	@mkdir -p build
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml|$(CONFIG)) continue;; esac; \
		signoff run $$config || exit 1; \
	done
	@$(RUN_CHANNEL)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

datasheet:
	@test -f $(RUN)/spec/table.md || { $(RUN_CHANNEL); }
	python3 -m saar_sense.datasheet

model-mc:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1

clean:
	rm -rf build
