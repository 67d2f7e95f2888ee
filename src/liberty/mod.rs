mod format;
mod header;
mod kit;
mod model;
pub(crate) mod syntax;
mod validate;
mod writer;

#[cfg(test)]
mod second_reader;
#[cfg(test)]
mod test_support;

pub use header::{Header, OperatingConditions, Template};
pub use kit::{read_kit, KitCell, KitLibrary, KitPin, KitTiming};
pub use model::{Cell, Direction, Library, Pin, Sequential, Timing, CLOCK_GATE_STATE};
pub use writer::{render, write};
