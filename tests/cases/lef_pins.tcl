read_lef $::env(TECH_LEF)
read_lef $::env(MACRO_LEF)
foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
        foreach term [$master getMTerms] {
            puts "PIN [$master getName] [$term getName] [$term getIoType] [$term getSigType]"
        }
    }
}
