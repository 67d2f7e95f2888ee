pub mod check;
pub mod itf;
pub mod ladder;
pub mod law;
pub mod nets;
pub mod rule;
