* bench with the section fixture
.include $ROOT/benches/section.sp
.end
