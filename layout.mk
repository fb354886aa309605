# usb_path layout: kit devices from KLayout's PCells, placed and wired by a gdstk script, and
# the simulation netlist of its extraction

PDK_ROOT ?= /opt/pdk
LAYOUT_KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout layout-png

# signoff/usb_path.toml reads the GDS
all: layout

layout: build/usb_path.gds build/usb_path_extracted.spice

layout-png: doc/usb_path_layout.png

build/usb_path_devices.gds: layout/pcells.py
	mkdir -p build
	$(LAYOUT_KLAYOUT) -r layout/pcells.py -rd out=$@

build/usb_path.gds: layout/usb_path.py build/usb_path_devices.gds | build/python-packages.stamp
	$(PYTHON) layout/usb_path.py build/usb_path_devices.gds $@

doc/usb_path_layout.png: build/usb_path.gds layout/snapshot.py
	$(LAYOUT_KLAYOUT) -r layout/snapshot.py -rd gds=$< -rd png=$@

# the netlist that signoff simulates: Magic's extraction through signoff, fingers merged
build/extracted/usb_path.spice: build/usb_path.gds
	signoff extract signoff/usb_path.toml usb_path -D extracted=

build/usb_path_extracted.spice: build/extracted/usb_path.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@
