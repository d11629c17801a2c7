# Layout bytes across the house-style change

## Run

You can repeat this run. Clone the repository twice, check out commit `e14c680` in one clone and
commit `469ced2` in the other, run `make` in each and take `sha256sum build/gds/*.gds build/lef/*.lef`.
Commit `e14c680` comes before the style change and `469ced2` holds all of it.

## Result

The two clones gave the same 15 hashes, so every GDS and every LEF is byte-equal.

| file | sha256 |
|---|---|
| `build/gds/hv_fill_1.gds` | `515c6dbaca0fd1590d25e573aad883c185e2d49bad4327a14d677a7e2237b524` |
| `build/gds/hv_fill_2.gds` | `3225a2dd45386ec164392bbebeffca01016e39b3043e50619fc1cdf1fb199a97` |
| `build/gds/hv_fill_4.gds` | `8b639e346c4ed74e795b4460c5de7fd696d340133992384f43abafcb0c16545e` |
| `build/gds/hv_inv_x1.gds` | `12bae0055289e48c81c247161eca7ccf7b0a744e3dbe3864882f522ba5b766f6` |
| `build/gds/hv_tap.gds` | `060ee49390f6dd3e924cd3919b572b873288168255865112200ea7661552fef0` |
| `build/gds/hv_tiehi.gds` | `c0b1447fc03d0afc23e9d2f0e538374d6cf64769774f68731f753d758f75e425` |
| `build/gds/hv_tielo.gds` | `89d59168c5d4151c6b642a8e51f86ae4d506722198323492b74d53cd512aabf2` |
| `build/lef/hv_fill_1.lef` | `551105eecbc21239d38279823d4a78357819a542c9496b5bd52ed66257127198` |
| `build/lef/hv_fill_2.lef` | `512f4f33e821bec8c2b889b21b69f3c3798c679a87366f1f51a946f654f2dee8` |
| `build/lef/hv_fill_4.lef` | `407fdea191a17475effbdac8c84374d3fd0df90b2cfe5c4669e82c65751dd03a` |
| `build/lef/hv_inv_x1.lef` | `41f96dc17460e46989fc1a9a9c54c3e5b500f549e5a5e8791df001670fac801b` |
| `build/lef/hv_tap.lef` | `20f4248ae8de4cfb2bfa227b029e584f80bb7cc1ac45899c4c5f5df7217f9bf9` |
| `build/lef/hv_tiehi.lef` | `fb8be564968508f5481680b0f146ced2264e075f19e6c61896826c7383ad1fad` |
| `build/lef/hv_tielo.lef` | `28c721292051a05be4cc4ba3319cb43bf3d03bc9283dcbdcf50fc4b2973d38b1` |
| `build/lef/site.lef` | `d15014b2fd6e60c6cde2978855dabd6f8d8966454fad37c4828bef286867a79f` |
