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
pub const VIA4:        Layer = layer("Via4", 66, 0);
pub const NWELL:       Layer = layer("NWell", 31, 0);
pub const NBULAY:      Layer = layer("nBuLay", 32, 0);
pub const THICKGATEOX: Layer = layer("ThickGateOx", 44, 0);

/// A routing metal drawn on `number`/0, with its pin shapes on datatype 2
/// and its text on datatype 25.
const fn metal(names: [&'static str; 3], number: i16) -> Metal {
    Metal {
        drawing:  layer(names[0], number, 0),
        pin:      layer(names[1], number, 2),
        text:     layer(names[2], number, 25),
        lef_name: names[0],
    }
}

pub const METAL1: Metal = metal(["Metal1", "Metal1.pin", "Metal1.text"], 8);
pub const METAL2: Metal = metal(["Metal2", "Metal2.pin", "Metal2.text"], 10);
pub const METAL3: Metal = metal(["Metal3", "Metal3.pin", "Metal3.text"], 30);
pub const METAL4: Metal = metal(["Metal4", "Metal4.pin", "Metal4.text"], 50);
pub const METAL5: Metal = metal(["Metal5", "Metal5.pin", "Metal5.text"], 67);

/// Routing metals that a LEF abstract lists.
pub const ROUTING: [Metal; 5] = [METAL1, METAL2, METAL3, METAL4, METAL5];
