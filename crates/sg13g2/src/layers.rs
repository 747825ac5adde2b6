// ============================================================================
// layers.rs: SG13G2 GDS layer map
// ============================================================================

use refcells_cell::{Layer, Metal};

const fn layer(name: &'static str, number: i16, datatype: i16) -> Layer {
    Layer { name, number, datatype }
}

pub const ACTIV:       Layer = layer("Activ", 1, 0);
pub const GATPOLY:     Layer = layer("GatPoly", 5, 0);
pub const CONT:        Layer = layer("Cont", 6, 0);
pub const PSD:         Layer = layer("pSD", 14, 0);
pub const VIA1:        Layer = layer("Via1", 19, 0);
pub const VIA2:        Layer = layer("Via2", 29, 0);
pub const VIA3:        Layer = layer("Via3", 49, 0);
pub const NWELL:       Layer = layer("NWell", 31, 0);
pub const NBULAY:      Layer = layer("nBuLay", 32, 0);
pub const THICKGATEOX: Layer = layer("ThickGateOx", 44, 0);

pub const METAL1: Metal = Metal {
    drawing:  layer("Metal1", 8, 0),
    pin:      layer("Metal1.pin", 8, 2),
    text:     layer("Metal1.text", 8, 25),
    lef_name: "Metal1",
};

pub const METAL2: Metal = Metal {
    drawing:  layer("Metal2", 10, 0),
    pin:      layer("Metal2.pin", 10, 2),
    text:     layer("Metal2.text", 10, 25),
    lef_name: "Metal2",
};

pub const METAL3: Metal = Metal {
    drawing:  layer("Metal3", 30, 0),
    pin:      layer("Metal3.pin", 30, 2),
    text:     layer("Metal3.text", 30, 25),
    lef_name: "Metal3",
};

pub const METAL4: Metal = Metal {
    drawing:  layer("Metal4", 50, 0),
    pin:      layer("Metal4.pin", 50, 2),
    text:     layer("Metal4.text", 50, 25),
    lef_name: "Metal4",
};

/// Routing metals that a LEF abstract lists.
pub const ROUTING: [Metal; 4] = [METAL1, METAL2, METAL3, METAL4];
