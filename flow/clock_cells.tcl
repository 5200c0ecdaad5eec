# The controller draws its own clock tree in rtl/controller.sv: root buffers,
# integrated clock gates and leaf buffers or inverters. These cells are
# kept from the placer's buffer removal and from resizing; the gates are no
# buffers. This runs before global placement, after the power grid has
# connected the buffers' supply pins, which it skips on cells kept this way.
set_dont_touch [get_cells {clk_root_*_buf *_leaf_*}]
