pub mod itf;
pub mod ladder;
pub mod rule;
