# reference sizing without its predicted sigma
reference_units {
    mirror   {0.63 12.55}
    pair     {1.6 8.0}
    string   {0.5 7.5}
}
